# unit is the side of one cap_mim_m3_1 unit and groups the units of the four
# bits in each half, lsb first. unit_ff is the capacitance of one unit at tt
# from the PDK model, 2 fF/um2 over (unit + 0.15 um) squared. tolerance is
# the percent the extracted unit may stray at any corner: the PDK's cap
# corners move a 6 um unit by +15.4 and -14.0 % and a 2 um unit by +21.6 and
# -18.7 %, and the extraction adds up to 12 % of coupling between the plates.
return {
    vco   {unit 6 rows 4 columns 4 groups {1 2 4 8} unit_ff 75.645 tolerance 30 axis x=0 ring none}
    small {unit 2 rows 2 columns 2 groups {1 1 1 1} unit_ff 9.245 tolerance 35 axis x=0 ring none}
    large {unit 8 rows 4 columns 5 groups {1 2 4 8} unit_ff 132.845 tolerance 30 axis x=0 ring none}
}
