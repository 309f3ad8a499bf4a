# unit is the side of one cap_mim_m3_1 unit and groups the units of the four
# bits in each half, lsb first. unit_ff is the capacitance of one unit at tt
# from the PDK model, 2 fF/um2 over (unit + 0.15 um) squared. tolerance is
# the percent the extracted unit may stray at any corner: the PDK's cap
# corners move a 4 um unit by +16.7 and -15.0 %, a 6 um unit by +15.0 and
# -13.7 % and an 8 um unit by +14.1 and -13.1 %, and the extraction adds up
# to 12 % of coupling between the plates. track is the width of the met2
# track of a group of four units or more, which carries met1 beneath when
# wider than 0.4 um; the small set keeps 0.4 um so that the wiring of its
# 4 um units leaves the LSB within its tolerance.
return {
    vco   {unit 6 rows 4 columns 4 groups {1 2 4 8} unit_ff 75.645 tolerance 30 track 0.8 axis x=0 ring none}
    small {unit 4 rows 4 columns 4 groups {1 2 4 8} unit_ff 34.445 tolerance 30 track 0.4 axis x=0 ring none}
    large {unit 8 rows 4 columns 5 groups {1 2 4 8} unit_ff 132.845 tolerance 30 track 0.8 axis x=0 ring none}
}
