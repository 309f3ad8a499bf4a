# array names a mimarray set and hold the biasnet set of the drain dividers.
# fingers gives the switch fingers of finger_width of each bit, bit 0 first.
# Every drain carries about 9 to 18 fF of fixed wiring, bus and divider, so
# bit 0 takes fewer fingers than its units would give and the others are
# trimmed until each bit steps within 2 % of its units of bit 0 at every
# corner. lsb_ff is the differential LSB at tt, (C(15) - C(0)) / 15 at
# 2.6 GHz as benches/bank.tcl measures it, and tolerance the percent it may
# stray at any corner.
# vco takes 30 fF, 2.4 % of the 1.24 pF differential capacitance of port A of
# the VCO, which steps the frequency by 1.2 %.
# small and large take the hand sum over the bits of half p: bit k steps the
# differential by Cm^2 / (Cm + Coff) / 2, with Cm its units of 2 fF/um2 over
# (unit + 0.15 um) squared plus the extracted coupling from top_p to its
# drain, and Coff its fingers (1.58 fF for a 3 um finger, 3.15 fF for a 6 um
# finger, from a 2.6 GHz AC of the tt model with the drain at 0.9 V) plus the
# extracted capacitance from its drain to b, vl and the gates. The sum gave
# 13.46 fF for small and 56.47 fF for large, and 30.60 fF for vco, on the
# extraction of the sets below.
return {
    vco   {array vco l 0.15 finger_width 3.25 fingers {6 17 33 54} hold hold lsb_ff 30 tolerance 25 axis x=0 ring ptap}
    small {array small l 0.15 finger_width 3 fingers {3 13 23 41} hold hold lsb_ff 13.5 tolerance 25 axis x=0 ring ptap}
    large {array large l 0.15 finger_width 3 fingers {10 24 47 78} hold hold lsb_ff 56.5 tolerance 25 axis x=0 ring ptap}
}
