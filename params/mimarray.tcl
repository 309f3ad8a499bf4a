# unit is the side of one cap_mim_m3_1 unit and groups the units of the four
# bits in each half, lsb first. unit_ff is the capacitance of one unit at tt
# from the PDK model, 2 fF/um2 over (unit + 0.15 um) squared, and tolerance
# the percent the bench may find at any corner; the PDK's cap corners alone
# move a 5 um unit by +15.6 and -14.2 %, a 2 um unit by +21.6 and -18.7 %.
return {
    vco   {unit 5 rows 4 columns 4 groups {1 2 4 8} unit_ff 53.05 tolerance 20 axis x=0 ring none}
    small {unit 2 rows 2 columns 2 groups {1 1 1 1} unit_ff 9.245 tolerance 25 axis x=0 ring none}
    large {unit 8 rows 4 columns 5 groups {1 2 4 8} unit_ff 132.85 tolerance 20 axis x=0 ring none}
}
