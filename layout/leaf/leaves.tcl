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
