cell rectifier_nmos_wide

transistor pmos_diode {
    model    sg13_hv_pmos
    leaf     pmos_finger
    width    10.0
    length   0.40
    fingers  12
    rows     1
    stripes  5
    stripe   2.0
    feed     4.0
}

transistor nmos_switch {
    model    sg13_hv_nmos
    leaf     nmos_finger
    width    10.0
    length   0.45
    fingers  60
    rows     2
    stripes  2
    stripe   4.75
    feed     9.0
}

strap bus {
    width    5.0
}

strap gate {
    width    0.8
}
