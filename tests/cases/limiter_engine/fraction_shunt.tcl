# the first bridge of implant-6m78 with a DC limiter of one stack device and RF limiters of two

cell rectifier_implant_6m78

transistor pmos_diode {
    model    sg13_hv_pmos
    leaf     pmos_finger
    width    10.0
    length   0.40
    fingers  100
    rows     2
    stripes  5
    stripe   2.0
    feed     6.0
}

transistor nmos_switch {
    model    sg13_hv_nmos
    leaf     nmos_finger
    width    10.0
    length   0.45
    fingers  25
    rows     1
    stripes  4
    stripe   2.2
    feed     6.0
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
    shunt     40.5
}
