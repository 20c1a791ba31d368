magic
tech ihp-sg13g2
timestamp 1798000000
<< hvndiff >>
rect 0 0 7 1000
rect 7 0 23 7
rect 7 993 23 1000
rect 23 0 34 1000
rect 79 0 90 1000
rect 90 0 106 7
rect 90 993 106 1000
rect 106 0 113 1000
<< hvnmos >>
rect 34 0 79 1000
<< hvndc >>
rect 7 7 23 993
rect 90 7 106 993
<< poly >>
rect 34 -18 79 0
rect 34 1000 79 1029
rect 34 1029 49 1045
rect 65 1029 79 1045
rect 34 1045 79 1052
<< pc >>
rect 49 1029 65 1045
<< metal1 >>
rect 2 2 28 7
rect 2 7 7 993
rect 23 7 28 993
rect 2 993 28 998
rect 85 2 111 7
rect 85 7 90 993
rect 106 7 111 993
rect 85 993 111 998
rect 0 1022 113 1029
rect 0 1029 49 1045
rect 65 1029 113 1045
rect 0 1045 113 1052
<< end >>
