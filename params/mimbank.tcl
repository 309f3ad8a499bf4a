# array names a mimarray set, and each of its units gets unit_fingers switch
# fingers of finger_width; hold names the biasnet set of the drain dividers
return {
    vco   {array vco l 0.15 finger_width 6.5 unit_fingers 4 hold hold axis x=0 ring ptap}
    small {array small l 0.15 finger_width 2 unit_fingers 2 hold gate axis x=0 ring ptap}
    large {array large l 0.15 finger_width 6 unit_fingers 6 hold hold axis x=0 ring ptap}
}
