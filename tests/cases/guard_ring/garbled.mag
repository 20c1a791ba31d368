magic
tech ihp-sg13g2
<< hvnmos >>
rect 0 0 10 10
rect 0 0 ten 10
<< end >>
