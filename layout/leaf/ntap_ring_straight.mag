magic
tech ihp-sg13g2
timestamp 1798000000
<< nwell >>
rect 0 -62 200 92
<< hvnsd >>
rect 0 0 200 7
rect 0 7 11 23
rect 189 7 200 23
rect 0 23 200 30
<< hvnsc >>
rect 11 7 189 23
<< metal1 >>
rect 0 2 200 7
rect 0 7 11 23
rect 189 7 200 23
rect 0 23 200 28
<< end >>
