# w and fingers are per side
return {
    vco   {w 32 l 0.15 fingers 16 rows 1 dummies 2 coupling ac axis x=0 ring ptap}
    small {w 8 l 0.15 fingers 4 rows 1 dummies 2 coupling dc axis x=0 ring ptap}
    large {w 64 l 0.15 fingers 32 rows 2 dummies 2 coupling ac axis x=0 ring ptap}
}
