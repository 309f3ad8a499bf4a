# w and l are the finger width and gate length in um, fingers the fingers of
# each half, in rows of equal length. vg is the gate voltage of the bench,
# the tank's mean level with vdd_core near 0.3 V. c_ff holds the targets of
# the differential capacitance at 2.6 GHz with vtune at 0, 0.9 and 1.8 V,
# from the tt run, and tolerance the percent each may stray at any corner.
# At vg 0.3 V the point at 0 V lies on the slope of the curve, which the
# corners move by up to 36 %. span_ff is the least difference of the first
# point to the last at any corner, 1.5 LSB of the bank set of the same name
# (30, 13.5 and 56.5 fF), so that adjacent codes overlap. ratio is the least
# ratio of the first point to the last, the span over the last point at its
# largest.
return {
    vco   {w 2 l 0.18 fingers 192 rows 8 vg 0.3 c_ff {328 197 197} tolerance {40 10 10} ratio 1.2 span_ff 45 axis x=0 ring nwell}
    small {w 1 l 0.18 fingers 160 rows 8 vg 0.3 c_ff {182 125 125} tolerance {40 10 10} ratio 1.1 span_ff 20 axis x=0 ring nwell}
    large {w 3 l 0.25 fingers 160 rows 8 vg 0.3 c_ff {449 220 220} tolerance {40 10 10} ratio 1.35 span_ff 85 axis x=0 ring nwell}
}
