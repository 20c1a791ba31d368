magic
tech ihp-sg13g2
timestamp 1798000000
<< nwell >>
rect -176 -160 1176 229
<< hvpmos >>
rect 0 0 1000 50
<< hvpdiff >>
rect -34 43 0 50
rect -34 7 -27 43
rect -11 7 0 43
rect -34 0 0 7
rect 1000 43 1034 50
rect 1000 7 1011 43
rect 1027 7 1034 43
rect 1000 0 1034 7
<< hvpdiffc >>
rect -27 7 -11 43
rect 1011 7 1027 43
<< hvnsubdiff >>
rect -114 160 1114 167
rect -114 144 -70 160
rect 1070 144 1114 160
rect -114 137 1114 144
rect -114 -68 -84 137
rect 1084 -68 1114 137
rect -114 -75 1114 -68
rect -114 -91 -70 -75
rect 1070 -91 1114 -75
rect -114 -98 1114 -91
<< hvnsubdiffcont >>
rect -70 144 1070 160
rect -70 -91 1070 -75
<< poly >>
rect 0 80 1000 87
rect 0 64 500 80
rect 984 64 1000 80
rect 0 50 1000 64
rect 0 -18 1000 0
<< polycont >>
rect 500 64 984 80
<< metal1 >>
rect -112 160 1112 165
rect -112 144 -70 160
rect 1070 144 1112 160
rect -112 139 1112 144
rect -112 38 -86 139
rect 495 80 1032 95
rect 495 64 500 80
rect 984 64 1032 80
rect 495 59 1032 64
rect -32 43 -6 48
rect -32 38 -27 43
rect -112 12 -27 38
rect -112 -70 -86 12
rect -32 7 -27 12
rect -11 7 -6 43
rect -32 2 -6 7
rect 1006 43 1032 59
rect 1006 7 1011 43
rect 1027 7 1032 43
rect 1006 2 1032 7
rect 1086 -70 1112 139
rect -112 -75 1112 -70
rect -112 -91 -70 -75
rect 1070 -91 1112 -75
rect -112 -96 1112 -91
<< end >>
