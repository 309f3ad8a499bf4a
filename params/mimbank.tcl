# array names a mimarray set, and each of its units gets unit_fingers switch
# fingers of finger_width; hold names the biasnet set of the drain dividers.
# lsb_ff is the differential LSB at tt, (C(15) - C(0)) / 15 at 2.6 GHz as
# benches/bank.tcl measures it, and tolerance the percent it may stray at any
# corner.
# vco takes 30 fF, 2.4 % of the 1.24 pF differential capacitance of port A of
# the VCO, which steps the frequency by 1.2 %.
# small and large are worked by hand. A unit steps its half by Cm^2 / (Cm +
# Coff) and the differential by half that. Cm is the model's unit, 2 fF/um2
# over (unit + 0.15 um) squared, plus the 12 % of plate coupling given in
# params/mimarray.tcl. Coff is the unit's switch fingers from a 2.6 GHz AC of
# the tt model with the drain at 0.9 V and gate, source and body at 0 V.
# small, 2 fingers of 2 um: Cm = 1.12 x 9.245 = 10.354 fF, Coff = 2.116 fF,
# so a unit gives 10.354^2 / 12.470 / 2 = 4.299 fF. Its four bits hold one
# unit each, so C(15) - C(0) is 4 units and lsb_ff = 4 x 4.299 / 15 = 1.146 fF.
# large, 6 fingers of 6 um: Cm = 1.12 x 132.845 = 148.786 fF, Coff = 18.914 fF,
# so lsb_ff = 148.786^2 / 167.700 / 2 = 66.00 fF.
return {
    vco   {array vco l 0.15 finger_width 6.5 unit_fingers 4 hold hold lsb_ff 30 tolerance 25 axis x=0 ring ptap}
    small {array small l 0.15 finger_width 2 unit_fingers 2 hold gate lsb_ff 1.146 tolerance 25 axis x=0 ring ptap}
    large {array large l 0.15 finger_width 6 unit_fingers 6 hold hold lsb_ff 66.00 tolerance 25 axis x=0 ring ptap}
}
