# value is the target resistance of each resistor at tt, in ohm; gate biases
# the core gates from vbias, hold is the drain-hold divider of each switch
# drain of the MIM bank
return {
    gate  {value 20000 w 0.69 segments 4 tolerance 20 axis x=0 ring ptap}
    hold  {value 100000 w 0.35 segments 4 tolerance 20 axis x=0 ring ptap}
    small {value 3000 w 0.35 segments 1 tolerance 20 axis x=0 ring ptap}
    large {value 500000 w 0.35 segments 16 tolerance 20 axis x=0 ring ptap}
}
