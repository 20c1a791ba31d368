leaf limiter_resistor {
    kind    resistor
    device  rppd
    width   0.5
    length  25.0
    bends   -1
    pitch   1.0
    bbox    {-0.25 -0.61 0.75 25.61}
    top     {0.25 25.28}
    bottom  {0.25 -0.28}
}
