leaf limiter_stack {
    kind    stack
    device  sg13_hv_pmos
    width   0.5
    length  10.0
    bbox    {-1.76 -1.60 11.76 2.29}
    source  {5.00 1.52}
    drain   {7.50 0.77}
}
