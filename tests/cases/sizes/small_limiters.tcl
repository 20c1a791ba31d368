# the small bridge with the three limiters, too short to hold them

cell rectifier_case

transistor pmos_diode {
    model    sg13_hv_pmos
    leaf     pmos_finger
    width    10.0
    length   0.40
    fingers  8
    rows     2
    stripes  5
    stripe   2.0
    feed     1.0
}

transistor nmos_switch {
    model    sg13_hv_nmos
    leaf     nmos_finger
    width    10.0
    length   0.45
    fingers  6
    rows     1
    stripes  4
    stripe   2.2
    feed     1.0
}

strap bus {
    width    8.0
}

strap gate {
    width    0.6
}

limiter dc {
    high      VOUT
    stack     1
    segments  8
    shunt     40
}

limiter rfp {
    high      RFP
    stack     2
    segments  8
    shunt     40
}

limiter rfn {
    high      RFN
    stack     2
    segments  8
    shunt     40
}
