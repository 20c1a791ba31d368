magic
tech ihp-sg13g2
timestamp 1798000000
use ntap_ring_corner ring_corner_0
timestamp 1798000000
transform 1 0 -174 0 1 -213
box 0 0 30 30
use ntap_ring_corner ring_corner_1
timestamp 1798000000
transform 1 0 256 0 1 -213
box 0 0 30 30
use ntap_ring_corner ring_corner_2
timestamp 1798000000
transform 1 0 -174 0 1 1217
box 0 0 30 30
use ntap_ring_corner ring_corner_3
timestamp 1798000000
transform 1 0 256 0 1 1217
box 0 0 30 30
use ntap_ring_straight ring_bottom_0
timestamp 1798000000
transform 1 0 -144 0 1 -213
box 0 0 200 30
use ntap_ring_straight ring_top_0
timestamp 1798000000
transform 1 0 -144 0 1 1217
box 0 0 200 30
use ntap_ring_straight ring_bottom_1
timestamp 1798000000
transform 1 0 56 0 1 -213
box 0 0 200 30
use ntap_ring_straight ring_top_1
timestamp 1798000000
transform 1 0 56 0 1 1217
box 0 0 200 30
use ntap_ring_straight ring_left_0
timestamp 1798000000
transform 0 -1 -144 1 0 -183
box 0 0 200 30
use ntap_ring_straight ring_right_0
timestamp 1798000000
transform 0 -1 286 1 0 -183
box 0 0 200 30
use ntap_ring_straight ring_left_1
timestamp 1798000000
transform 0 -1 -144 1 0 17
box 0 0 200 30
use ntap_ring_straight ring_right_1
timestamp 1798000000
transform 0 -1 286 1 0 17
box 0 0 200 30
use ntap_ring_straight ring_left_2
timestamp 1798000000
transform 0 -1 -144 1 0 217
box 0 0 200 30
use ntap_ring_straight ring_right_2
timestamp 1798000000
transform 0 -1 286 1 0 217
box 0 0 200 30
use ntap_ring_straight ring_left_3
timestamp 1798000000
transform 0 -1 -144 1 0 417
box 0 0 200 30
use ntap_ring_straight ring_right_3
timestamp 1798000000
transform 0 -1 286 1 0 417
box 0 0 200 30
use ntap_ring_straight ring_left_4
timestamp 1798000000
transform 0 -1 -144 1 0 617
box 0 0 200 30
use ntap_ring_straight ring_right_4
timestamp 1798000000
transform 0 -1 286 1 0 617
box 0 0 200 30
use ntap_ring_straight ring_left_5
timestamp 1798000000
transform 0 -1 -144 1 0 817
box 0 0 200 30
use ntap_ring_straight ring_right_5
timestamp 1798000000
transform 0 -1 286 1 0 817
box 0 0 200 30
use ntap_ring_straight ring_left_6
timestamp 1798000000
transform 0 -1 -144 1 0 1017
box 0 0 200 30
use ntap_ring_straight ring_right_6
timestamp 1798000000
transform 0 -1 286 1 0 1017
box 0 0 200 30
use nmos_finger finger
timestamp 1798000000
transform 1 0 0 0 1 0
box -0 -18 113 1052
<< metal1 >>
rect 10 495 20 505
rect 93 495 103 505
rect 10 1032 20 1042
rect -10 -206 0 -196
<< labels >>
rlabel metal1 10 495 20 505 0 S
port 3 nsew signal bidirectional
rlabel metal1 93 495 103 505 0 D
port 1 nsew signal bidirectional
rlabel metal1 10 1032 20 1042 0 G
port 2 nsew signal bidirectional
rlabel metal1 -10 -206 0 -196 0 B
port 4 nsew ground bidirectional
<< end >>
