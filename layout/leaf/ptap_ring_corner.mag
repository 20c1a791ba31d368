magic
tech ihp-sg13g2
timestamp 1798000000
<< hvpsd >>
rect 0 0 30 30
<< metal1 >>
rect 2 0 28 2
rect 0 2 30 28
rect 2 28 28 30
<< end >>
