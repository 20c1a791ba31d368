magic
tech ihp-sg13g2
timestamp 1798000000
<< poly >>
rect 0 2536 50 2543
rect 0 2520 7 2536
rect 43 2520 50 2536
rect 0 2500 50 2520
rect 0 -20 50 0
rect 0 -36 7 -20
rect 43 -36 50 -20
rect 0 -43 50 -36
<< polycont >>
rect 7 2520 43 2536
rect 7 -36 43 -20
<< ppolyres >>
rect 0 0 50 2500
<< metal1 >>
rect 2 2536 48 2541
rect 2 2520 7 2536
rect 43 2520 48 2536
rect 2 2515 48 2520
rect 2 -20 48 -15
rect 2 -36 7 -20
rect 43 -36 48 -20
rect 2 -41 48 -36
<< properties >>
string MASKHINTS_EXTBLOCK -25 -61 75 2561
<< end >>
