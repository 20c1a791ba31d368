magic
tech ihp-sg13g2
timestamp 1798000000
use ntap_ring_corner ring_corner_0 ../leaf
timestamp 1798000000
transform 1 0 -276 0 1 -367
box 0 0 30 30
use ntap_ring_corner ring_corner_1 ../leaf
timestamp 1798000000
transform 1 0 354 0 1 -367
box 0 0 30 30
use ntap_ring_corner ring_corner_2 ../leaf
timestamp 1798000000
transform 1 0 -276 0 1 1263
box 0 0 30 30
use ntap_ring_corner ring_corner_3 ../leaf
timestamp 1798000000
transform 1 0 354 0 1 1263
box 0 0 30 30
use ntap_ring_straight ring_bottom_0 ../leaf
timestamp 1798000000
transform 1 0 -246 0 1 -367
box 0 0 200 30
use ntap_ring_straight ring_top_0 ../leaf
timestamp 1798000000
transform 1 0 -246 0 1 1263
box 0 0 200 30
use ntap_ring_straight ring_bottom_1 ../leaf
timestamp 1798000000
transform 1 0 -46 0 1 -367
box 0 0 200 30
use ntap_ring_straight ring_top_1 ../leaf
timestamp 1798000000
transform 1 0 -46 0 1 1263
box 0 0 200 30
use ntap_ring_straight ring_bottom_2 ../leaf
timestamp 1798000000
transform 1 0 154 0 1 -367
box 0 0 200 30
use ntap_ring_straight ring_top_2 ../leaf
timestamp 1798000000
transform 1 0 154 0 1 1263
box 0 0 200 30
use ntap_ring_straight ring_left_0 ../leaf
timestamp 1798000000
transform 0 -1 -246 1 0 -337
box 0 0 200 30
use ntap_ring_straight ring_right_0 ../leaf
timestamp 1798000000
transform 0 -1 384 1 0 -337
box 0 0 200 30
use ntap_ring_straight ring_left_1 ../leaf
timestamp 1798000000
transform 0 -1 -246 1 0 -137
box 0 0 200 30
use ntap_ring_straight ring_right_1 ../leaf
timestamp 1798000000
transform 0 -1 384 1 0 -137
box 0 0 200 30
use ntap_ring_straight ring_left_2 ../leaf
timestamp 1798000000
transform 0 -1 -246 1 0 63
box 0 0 200 30
use ntap_ring_straight ring_right_2 ../leaf
timestamp 1798000000
transform 0 -1 384 1 0 63
box 0 0 200 30
use ntap_ring_straight ring_left_3 ../leaf
timestamp 1798000000
transform 0 -1 -246 1 0 263
box 0 0 200 30
use ntap_ring_straight ring_right_3 ../leaf
timestamp 1798000000
transform 0 -1 384 1 0 263
box 0 0 200 30
use ntap_ring_straight ring_left_4 ../leaf
timestamp 1798000000
transform 0 -1 -246 1 0 463
box 0 0 200 30
use ntap_ring_straight ring_right_4 ../leaf
timestamp 1798000000
transform 0 -1 384 1 0 463
box 0 0 200 30
use ntap_ring_straight ring_left_5 ../leaf
timestamp 1798000000
transform 0 -1 -246 1 0 663
box 0 0 200 30
use ntap_ring_straight ring_right_5 ../leaf
timestamp 1798000000
transform 0 -1 384 1 0 663
box 0 0 200 30
use ntap_ring_straight ring_left_6 ../leaf
timestamp 1798000000
transform 0 -1 -246 1 0 863
box 0 0 200 30
use ntap_ring_straight ring_right_6 ../leaf
timestamp 1798000000
transform 0 -1 384 1 0 863
box 0 0 200 30
use ntap_ring_straight ring_left_7 ../leaf
timestamp 1798000000
transform 0 -1 -246 1 0 1063
box 0 0 200 30
use ntap_ring_straight ring_right_7 ../leaf
timestamp 1798000000
transform 0 -1 384 1 0 1063
box 0 0 200 30
use pmos_finger finger ../leaf
timestamp 1798000000
transform 1 0 0 0 1 0
box -62 -135 170 1062
<< metal1 >>
rect 44 -365 64 -45
rect 10 495 20 505
rect 88 495 98 505
rect 10 1032 20 1042
<< labels >>
rlabel metal1 10 495 20 505 0 S
port 3 nsew signal bidirectional
rlabel metal1 88 495 98 505 0 D
port 1 nsew signal bidirectional
rlabel metal1 10 1032 20 1042 0 G
port 2 nsew signal bidirectional
rlabel metal1 44 -300 64 -280 0 B
port 4 nsew signal bidirectional
<< end >>
