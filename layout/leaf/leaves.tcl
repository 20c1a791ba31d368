# Finger i of an array sits at x = i * pitch, and every odd finger is mirrored about its drain
# column. Neighbours then share one contact column exactly, since Magic refuses contacts that
# overlap between cells only in part.

leaf nmos_finger {
    kind    finger
    device  sg13_hv_nmos
    width   10.0
    length  0.45
    pitch   0.83
    bbox    {0.0 -0.18 1.13 10.52}
    source  {0.15 5.0}
    drain   {0.98 5.0}
    gate    {0.57 10.37}
}

leaf pmos_finger {
    kind    finger
    device  sg13_hv_pmos
    width   10.0
    length  0.40
    pitch   0.78
    bbox    {-0.62 -1.35 1.70 10.62}
    source  {0.15 5.0}
    drain   {0.93 5.0}
    gate    {0.54 10.37}
    tie     {0.54 -0.58}
}

# ring segments abut end to end along the centre line of the tap; a corner closes two of them
leaf ptap_ring_straight {
    kind    straight
    tap     p
    length  2.0
    width   0.30
    bbox    {0.0 0.0 2.0 0.30}
    start   {0.0 0.15}
    end     {2.0 0.15}
}

leaf ptap_ring_corner {
    kind    corner
    tap     p
    length  0.30
    width   0.30
    bbox    {0.0 0.0 0.30 0.30}
    start   {0.30 0.15}
    end     {0.15 0.30}
}

leaf ntap_ring_straight {
    kind    straight
    tap     n
    length  2.0
    width   0.30
    bbox    {0.0 -0.62 2.0 0.92}
    start   {0.0 0.15}
    end     {2.0 0.15}
}

leaf ntap_ring_corner {
    kind    corner
    tap     n
    length  0.30
    width   0.30
    bbox    {-0.62 -0.62 0.92 0.92}
    start   {0.30 0.15}
    end     {0.15 0.30}
}

# The limiter leaves hold their own rings. A stack device sits in an n-well of its own with an
# n+ ring tied to its source, and its gate is joined to its drain. The sense leaf holds the
# diode-connected mirror NMOS and the sense NMOS in one p+ ring. Terminals lie on Metal1, and
# ring is the outer edge of the tap.
leaf limiter_stack {
    kind    stack
    device  sg13_hv_pmos
    width   0.5
    length  10.0
    bbox    {-1.76 -1.60 11.76 2.29}
    ring    {-1.14 -0.98 11.14 1.67}
    source  {5.00 1.52}
    drain   {7.50 0.77}
}

leaf limiter_sense {
    kind          sense
    device        sg13_hv_nmos
    width         4.0
    length        1.0
    mirrorWidth   0.5
    mirrorLength  4.0
    bbox          {-6.14 -0.98 2.14 5.27}
    ring          {-6.14 -0.98 2.14 5.27}
    gate          {0.00 4.42}
    shunt         {1.19 2.00}
}

# One straight rppd segment without bends, contacted at both ends and tiled at the pitch.
# Magic writes rppd without EXTBlock, so the leaf carries it as a mask hint, and the bbox is
# that EXTBlock.
leaf limiter_resistor {
    kind    resistor
    device  rppd
    width   0.5
    length  25.0
    bends   0
    pitch   1.0
    bbox    {-0.25 -0.61 0.75 25.61}
    top     {0.25 25.28}
    bottom  {0.25 -0.28}
}
