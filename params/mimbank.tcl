# array names a mimarray set; each unit of a group gets unit_fingers switch
# fingers of finger_width, and hold names the biasnet set of the dividers
return {
    vco   {array vco l 0.15 finger_width 5.5 unit_fingers 4 hold hold axis x=0 ring ptap}
}
