# the engine-sized bridge of implant-6m78 with limiters of 8 segments and 40 shunt fingers, one stack device in the DC limiter and two in each RF limiter

cell rectifier_implant_6m78

transistor pmos_diode {
    model    sg13_hv_pmos
    leaf     pmos_finger
    width    10.0
    length   0.40
    fingers  500
    rows     10
    stripes  7
    stripe   1.3
    feed     9.0
}

transistor nmos_switch {
    model    sg13_hv_nmos
    leaf     nmos_finger
    width    10.0
    length   0.45
    fingers  75
    rows     3
    stripes  2
    stripe   4.75
    feed     9.0
}

strap bus {
    width    5.0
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
