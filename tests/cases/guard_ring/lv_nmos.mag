magic
tech ihp-sg13g2
timestamp 1798000000
<< hvpsubdiff >>
rect 0 0 100 10
rect 0 90 100 100
rect 0 10 10 90
rect 90 10 100 90
<< hvndiff >>
rect 30 30 40 70
rect 60 30 70 70
<< hvnmos >>
rect 40 30 60 50
rect 40 50 60 70
<< nmos >>
rect 20 20 25 25
<< end >>
