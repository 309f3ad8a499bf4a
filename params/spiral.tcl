# kind is plain or star, turns the turns of the A winding, width its track
# and branch_width that of the B loop and the trunk of a star, spacing the gap
# between turns and size the outer edge of the outer turn, in um. clearance
# is the distance from the outer edge to the p-tap ring.
return {
    vco   {kind star turns 4 width 10 branch_width 30 spacing 2 size 420 clearance 20 axis x=0 ring ptap}
    plain {kind plain turns 3 width 10 branch_width 10 spacing 2 size 200 clearance 20 axis x=0 ring ptap}
    large {kind star turns 5 width 12 branch_width 36 spacing 2 size 480 clearance 20 axis x=0 ring ptap}
}
