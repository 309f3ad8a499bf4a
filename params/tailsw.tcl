return {
    vco   {w 40 l 0.15 fingers 16 rows 1 axis none ring ptap}
    small {w 10 l 0.15 fingers 4 rows 1 axis none ring ptap}
    large {w 100 l 0.15 fingers 40 rows 2 axis none ring ptap}
}
