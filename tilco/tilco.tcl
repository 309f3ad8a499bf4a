namespace eval tilco {
    variable home [file dirname [file normalize [info script]]]
    variable primitives {ring biasnet xpair tailsw modesw mimarray mimbank varactor route spiral}
}

source [file join $tilco::home util.tcl]
foreach primitive $tilco::primitives {
    source [file join $tilco::home $primitive.tcl]
}

package provide tilco 0.1
