magic
tech ihp-sg13g2
timestamp 1798000000
<< nwell >>
rect -62 -135 170 1062
<< hvpdiff >>
rect 0 0 7 1000
rect 7 0 23 7
rect 7 993 23 1000
rect 23 0 34 1000
rect 74 0 85 1000
rect 85 0 101 7
rect 85 993 101 1000
rect 101 0 108 1000
<< hvpmos >>
rect 34 0 74 1000
<< hvpdc >>
rect 7 7 23 993
rect 85 7 101 993
<< hvnsd >>
rect 0 -73 108 -66
rect 0 -66 46 -50
rect 62 -66 108 -50
rect 0 -50 108 -43
<< hvnsc >>
rect 46 -66 62 -50
<< poly >>
rect 34 -18 74 0
rect 34 1000 74 1029
rect 34 1029 46 1045
rect 62 1029 74 1045
rect 34 1045 74 1052
<< pc >>
rect 46 1029 62 1045
<< metal1 >>
rect 0 -71 108 -66
rect 0 -66 46 -50
rect 62 -66 108 -50
rect 0 -50 108 -45
rect 2 2 28 7
rect 2 7 7 993
rect 23 7 28 993
rect 2 993 28 998
rect 80 2 106 7
rect 80 7 85 993
rect 101 7 106 993
rect 80 993 106 998
rect 0 1022 108 1029
rect 0 1029 46 1045
rect 62 1029 108 1045
rect 0 1045 108 1052
<< end >>
