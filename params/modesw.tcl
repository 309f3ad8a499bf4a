# ron is the target on-resistance of each device in ohm at the slow corner;
# sz joins the ports in the mid band, sxy shorts a port in the low and high bands;
# sz_iso is sz in isolated p-wells, its gates and bodies fed through the hold
# resistors
return {
    sz    {ron 1.0 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap}
    sxy   {ron 4.0 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap}
    small {ron 20.0 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap}
    sz_iso {ron 1.0 l 0.15 finger_width 5 row_fingers 40 well isolated feed hold axis x=0 ring ptap}
}
