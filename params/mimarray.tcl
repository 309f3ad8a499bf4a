# unit is the side of one cap_mim_m3_1 unit; groups gives the units of the
# four bits in each half, lsb first
return {
    vco   {unit 5 rows 4 columns 4 groups {1 2 4 8} axis x=0 ring none}
    small {unit 2 rows 2 columns 2 groups {1 1 1 1} axis x=0 ring none}
    large {unit 8 rows 4 columns 5 groups {1 2 4 8} axis x=0 ring none}
}
