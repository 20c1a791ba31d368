magic
tech ihp-sg13g2
<< metal1 >>
rect 0 0 10 10
<< end >>
