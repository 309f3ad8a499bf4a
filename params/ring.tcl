# width and height are the clear box inside the ring
return {
    ptap  {ring ptap width 20 height 20 axis x=0}
    nwell {ring nwell width 20 height 20 axis x=0}
    small {ring ptap width 4 height 2 axis x=0}
    large {ring nwell width 100 height 60 axis x=0}
}
