cell rectifier_case

transistor pmos_diode {
    model    sg13_hv_pmos
    leaf     pmos_finger
    width    10.0
    length   0.50
    fingers  60
    rows     2
    stripes  5
    stripe   2.0
    feed     6.0
}

strap bus {
    width    8.0
}

strap gate {
    width    0.6
}
