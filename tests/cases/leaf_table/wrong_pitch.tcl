leaf nmos_finger {
    kind    finger
    device  sg13_hv_nmos
    width   10.0
    length  0.45
    pitch   0.84
    bbox    {0.0 -0.18 1.13 10.52}
    source  {0.15 5.0}
    drain   {0.98 5.0}
    gate    {0.57 10.37}
}
