# ron is the target on-resistance of each device in ohm at the slow corner;
# sz joins the ports in the mid band, sxy shorts a port in the low and high bands;
# sz_iso is sz in isolated p-wells, its gates and bodies fed through the hold
# resistors.
# tank_sz, tank_sx and tank_sy are the switches of tilco_vco, sized together
# by design/trade.tcl (doc/tank_design.rst): S_Z in isolated p-wells at
# 400 um, S_X at 90 um and S_Y at 60 um, the least width that draws (12
# fingers).
return {
    sz      {ron 1.0 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap}
    sxy     {ron 4.0 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap}
    small   {ron 20.0 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap}
    sz_iso  {ron 1.0 l 0.15 finger_width 5 row_fingers 40 well isolated feed hold axis x=0 ring ptap}
    tank_sz {ron 4.0 l 0.15 finger_width 5 row_fingers 40 well isolated feed hold axis x=0 ring ptap}
    tank_sx {ron 17.8 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap}
    tank_sy {ron 26.7 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap}
}
