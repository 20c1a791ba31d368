magic
tech ihp-sg13g2
timestamp 1798000000
<< metal1 >>
rect 177 6146 323 6172
rect 377 6146 523 6172
rect 577 6146 723 6172
rect 77 3590 223 3616
rect 277 3590 423 3616
rect 477 3590 623 3616
rect 677 3590 823 3616
rect 747 3205 1207 3240
rect 747 3175 787 3205
rect 1167 3175 1207 3205
rect 747 3132 1207 3175
rect 2484 285 3312 328
rect 2484 255 2524 285
rect 3272 255 3312 285
rect 2484 220 3312 255
<< via1 >>
rect 90 6149 110 6169
rect 790 6149 810 6169
rect 2518 3872 2538 3892
rect 2768 3797 2788 3817
rect 787 3175 1167 3205
rect 402 2892 422 2912
rect 480 2892 500 2912
rect 558 2892 578 2912
rect 636 2892 656 2912
rect 714 2892 734 2912
rect 792 2892 812 2912
rect 870 2892 890 2912
rect 948 2892 968 2912
rect 1026 2892 1046 2912
rect 1104 2892 1124 2912
rect 1182 2892 1202 2912
rect 1260 2892 1280 2912
rect 1338 2892 1358 2912
rect 1416 2892 1436 2912
rect 1494 2892 1514 2912
rect 1572 2892 1592 2912
rect 1650 2892 1670 2912
rect 1728 2892 1748 2912
rect 1806 2892 1826 2912
rect 1884 2892 1904 2912
rect 1962 2892 1982 2912
rect 480 2620 500 2850
rect 636 2620 656 2850
rect 792 2620 812 2850
rect 948 2620 968 2850
rect 1104 2620 1124 2850
rect 1260 2620 1280 2850
rect 1416 2620 1436 2850
rect 1572 2620 1592 2850
rect 1728 2620 1748 2850
rect 1884 2620 1904 2850
rect 402 2346 422 2576
rect 558 2346 578 2576
rect 714 2346 734 2576
rect 870 2346 890 2576
rect 1026 2346 1046 2576
rect 1182 2346 1202 2576
rect 1338 2346 1358 2576
rect 1494 2346 1514 2576
rect 1650 2346 1670 2576
rect 1806 2346 1826 2576
rect 1962 2346 1982 2576
rect 480 2073 500 2303
rect 636 2073 656 2303
rect 792 2073 812 2303
rect 948 2073 968 2303
rect 1104 2073 1124 2303
rect 1260 2073 1280 2303
rect 1416 2073 1436 2303
rect 1572 2073 1592 2303
rect 1728 2073 1748 2303
rect 1884 2073 1904 2303
rect 402 1872 422 2029
rect 558 1872 578 2029
rect 714 1872 734 2029
rect 870 1872 890 2029
rect 1026 1872 1046 2029
rect 1182 1872 1202 2029
rect 1338 1872 1358 2029
rect 1494 1872 1514 2029
rect 1650 1872 1670 2029
rect 1806 1872 1826 2029
rect 1962 1872 1982 2029
rect 402 1797 422 1817
rect 558 1797 578 1817
rect 714 1797 734 1817
rect 870 1797 890 1817
rect 1026 1797 1046 1817
rect 1182 1797 1202 1817
rect 1338 1797 1358 1817
rect 1494 1797 1514 1817
rect 1650 1797 1670 1817
rect 1806 1797 1826 1817
rect 1962 1797 1982 1817
rect 402 1695 422 1715
rect 480 1695 500 1715
rect 558 1695 578 1715
rect 636 1695 656 1715
rect 714 1695 734 1715
rect 792 1695 812 1715
rect 870 1695 890 1715
rect 948 1695 968 1715
rect 1026 1695 1046 1715
rect 1104 1695 1124 1715
rect 1182 1695 1202 1715
rect 1260 1695 1280 1715
rect 1338 1695 1358 1715
rect 1416 1695 1436 1715
rect 1494 1695 1514 1715
rect 1572 1695 1592 1715
rect 1650 1695 1670 1715
rect 1728 1695 1748 1715
rect 1806 1695 1826 1715
rect 1884 1695 1904 1715
rect 1962 1695 1982 1715
rect 480 1423 500 1653
rect 636 1423 656 1653
rect 792 1423 812 1653
rect 948 1423 968 1653
rect 1104 1423 1124 1653
rect 1260 1423 1280 1653
rect 1416 1423 1436 1653
rect 1572 1423 1592 1653
rect 1728 1423 1748 1653
rect 1884 1423 1904 1653
rect 402 1149 422 1379
rect 558 1149 578 1379
rect 714 1149 734 1379
rect 870 1149 890 1379
rect 1026 1149 1046 1379
rect 1182 1149 1202 1379
rect 1338 1149 1358 1379
rect 1494 1149 1514 1379
rect 1650 1149 1670 1379
rect 1806 1149 1826 1379
rect 1962 1149 1982 1379
rect 480 876 500 1106
rect 636 876 656 1106
rect 792 876 812 1106
rect 948 876 968 1106
rect 1104 876 1124 1106
rect 1260 876 1280 1106
rect 1416 876 1436 1106
rect 1572 876 1592 1106
rect 1728 876 1748 1106
rect 1884 876 1904 1106
rect 402 675 422 832
rect 558 675 578 832
rect 714 675 734 832
rect 870 675 890 832
rect 1026 675 1046 832
rect 1182 675 1202 832
rect 1338 675 1358 832
rect 1494 675 1514 832
rect 1650 675 1670 832
rect 1806 675 1826 832
rect 1962 675 1982 832
rect 2688 830 2708 850
rect 402 600 422 620
rect 558 600 578 620
rect 714 600 734 620
rect 870 600 890 620
rect 1026 600 1046 620
rect 1182 600 1202 620
rect 1338 600 1358 620
rect 1494 600 1514 620
rect 1650 600 1670 620
rect 1806 600 1826 620
rect 1962 600 1982 620
rect 2569 588 2589 608
rect 2524 255 3272 285
<< metal2 >>
rect 85 6502 115 6507
rect 85 6482 90 6502
rect 110 6482 115 6502
rect 85 6169 115 6482
rect 2513 6502 2543 6507
rect 2513 6482 2518 6502
rect 2538 6482 2543 6502
rect 85 6149 90 6169
rect 110 6149 115 6169
rect 85 6144 115 6149
rect 785 6169 815 6174
rect 785 6149 790 6169
rect 810 6149 815 6169
rect 785 3380 815 6149
rect 2513 3892 2543 6482
rect 2513 3872 2518 3892
rect 2538 3872 2543 3892
rect 2513 3867 2543 3872
rect 2763 3817 2793 3822
rect 2763 3797 2768 3817
rect 2788 3797 2793 3817
rect 2763 3470 2793 3797
rect 2673 3420 2803 3470
rect 775 3330 2604 3380
rect 777 3285 1177 3290
rect 777 3235 787 3285
rect 1167 3235 1177 3285
rect 777 3205 1177 3235
rect 777 3175 787 3205
rect 1167 3175 1177 3205
rect 777 3170 1177 3175
rect 2065 2917 2105 3330
rect 382 2912 2105 2917
rect 382 2892 402 2912
rect 422 2892 480 2912
rect 500 2892 558 2912
rect 578 2892 636 2912
rect 656 2892 714 2912
rect 734 2892 792 2912
rect 812 2892 870 2912
rect 890 2892 948 2912
rect 968 2892 1026 2912
rect 1046 2892 1104 2912
rect 1124 2892 1182 2912
rect 1202 2892 1260 2912
rect 1280 2892 1338 2912
rect 1358 2892 1416 2912
rect 1436 2892 1494 2912
rect 1514 2892 1572 2912
rect 1592 2892 1650 2912
rect 1670 2892 1728 2912
rect 1748 2892 1806 2912
rect 1826 2892 1884 2912
rect 1904 2892 1962 2912
rect 1982 2892 2105 2912
rect 382 2887 2105 2892
rect 382 2850 2002 2855
rect 382 2620 480 2850
rect 500 2620 636 2850
rect 656 2620 792 2850
rect 812 2620 948 2850
rect 968 2620 1104 2850
rect 1124 2620 1212 2850
rect 1602 2620 1728 2850
rect 1748 2620 1884 2850
rect 1904 2620 2002 2850
rect 382 2615 2002 2620
rect 382 2576 2002 2581
rect 382 2346 402 2576
rect 422 2346 558 2576
rect 578 2346 714 2576
rect 734 2346 782 2576
rect 1172 2346 1182 2576
rect 1202 2346 1338 2576
rect 1358 2346 1494 2576
rect 1514 2346 1650 2576
rect 1670 2346 1806 2576
rect 1826 2346 1962 2576
rect 1982 2346 2002 2576
rect 382 2341 2002 2346
rect 382 2303 2002 2308
rect 382 2073 480 2303
rect 500 2073 636 2303
rect 656 2073 792 2303
rect 812 2073 948 2303
rect 968 2073 1104 2303
rect 1124 2073 1212 2303
rect 1602 2073 1728 2303
rect 1748 2073 1884 2303
rect 1904 2073 2002 2303
rect 382 2068 2002 2073
rect 382 2029 2002 2034
rect 382 1872 402 2029
rect 422 1872 558 2029
rect 578 1872 714 2029
rect 734 1872 782 2029
rect 1172 1872 1182 2029
rect 1202 1872 1338 2029
rect 1358 1872 1494 2029
rect 1514 1872 1650 2029
rect 1670 1872 1806 2029
rect 1826 1872 1962 2029
rect 1982 1872 2002 2029
rect 382 1817 782 1872
rect 1172 1817 2002 1872
rect 382 1797 402 1817
rect 422 1797 558 1817
rect 578 1797 714 1817
rect 734 1799 782 1817
rect 1172 1799 1182 1817
rect 734 1797 870 1799
rect 890 1797 1026 1799
rect 1046 1797 1182 1799
rect 1202 1797 1338 1817
rect 1358 1797 1494 1817
rect 1514 1797 1650 1817
rect 1670 1797 1806 1817
rect 1826 1797 1962 1817
rect 1982 1797 2002 1817
rect 382 1794 2002 1797
rect 2065 1720 2105 2887
rect 382 1715 2105 1720
rect 382 1695 402 1715
rect 422 1695 480 1715
rect 500 1695 558 1715
rect 578 1695 636 1715
rect 656 1695 714 1715
rect 734 1695 792 1715
rect 812 1695 870 1715
rect 890 1695 948 1715
rect 968 1695 1026 1715
rect 1046 1695 1104 1715
rect 1124 1695 1182 1715
rect 1202 1695 1260 1715
rect 1280 1695 1338 1715
rect 1358 1695 1416 1715
rect 1436 1695 1494 1715
rect 1514 1695 1572 1715
rect 1592 1695 1650 1715
rect 1670 1695 1728 1715
rect 1748 1695 1806 1715
rect 1826 1695 1884 1715
rect 1904 1695 1962 1715
rect 1982 1695 2105 1715
rect 382 1690 2105 1695
rect 382 1653 2002 1658
rect 382 1423 480 1653
rect 500 1423 636 1653
rect 656 1423 792 1653
rect 812 1423 948 1653
rect 968 1423 1104 1653
rect 1124 1423 1212 1653
rect 1602 1423 1728 1653
rect 1748 1423 1884 1653
rect 1904 1423 2002 1653
rect 382 1418 2002 1423
rect 382 1379 2002 1384
rect 382 1149 402 1379
rect 422 1149 558 1379
rect 578 1149 714 1379
rect 734 1149 782 1379
rect 1172 1149 1182 1379
rect 1202 1149 1338 1379
rect 1358 1149 1494 1379
rect 1514 1149 1650 1379
rect 1670 1149 1806 1379
rect 1826 1149 1962 1379
rect 1982 1149 2002 1379
rect 382 1144 2002 1149
rect 382 1106 2002 1111
rect 382 876 480 1106
rect 500 876 636 1106
rect 656 876 792 1106
rect 812 876 948 1106
rect 968 876 1104 1106
rect 1124 876 1212 1106
rect 1602 876 1728 1106
rect 1748 876 1884 1106
rect 1904 876 2002 1106
rect 382 871 2002 876
rect 382 832 2002 837
rect 382 675 402 832
rect 422 675 558 832
rect 578 675 714 832
rect 734 675 782 832
rect 1172 675 1182 832
rect 1202 675 1338 832
rect 1358 675 1494 832
rect 1514 675 1650 832
rect 1670 675 1806 832
rect 1826 675 1962 832
rect 1982 675 2002 832
rect 382 620 782 675
rect 1172 620 2002 675
rect 382 600 402 620
rect 422 600 558 620
rect 578 600 714 620
rect 734 602 782 620
rect 1172 602 1182 620
rect 734 600 870 602
rect 890 600 1026 602
rect 1046 600 1182 602
rect 1202 600 1338 620
rect 1358 600 1494 620
rect 1514 600 1650 620
rect 1670 600 1806 620
rect 1826 600 1962 620
rect 1982 600 2002 620
rect 382 597 2002 600
rect 2564 608 2594 3330
rect 2683 850 2713 3420
rect 2683 830 2688 850
rect 2708 830 2713 850
rect 2683 825 2713 830
rect 2564 588 2569 608
rect 2589 588 2594 608
rect 2564 583 2594 588
rect 2514 285 3282 290
rect 2514 255 2524 285
rect 3272 255 3282 285
rect 2514 225 3282 255
rect 2514 175 2524 225
rect 3272 175 3282 225
rect 2514 170 3282 175
<< via2 >>
rect 90 6482 110 6502
rect 2518 6482 2538 6502
rect 787 3235 1167 3285
rect 1212 2620 1260 2850
rect 1260 2620 1280 2850
rect 1280 2620 1416 2850
rect 1416 2620 1436 2850
rect 1436 2620 1572 2850
rect 1572 2620 1592 2850
rect 1592 2620 1602 2850
rect 782 2346 870 2576
rect 870 2346 890 2576
rect 890 2346 1026 2576
rect 1026 2346 1046 2576
rect 1046 2346 1172 2576
rect 1212 2073 1260 2303
rect 1260 2073 1280 2303
rect 1280 2073 1416 2303
rect 1416 2073 1436 2303
rect 1436 2073 1572 2303
rect 1572 2073 1592 2303
rect 1592 2073 1602 2303
rect 782 1872 870 2029
rect 870 1872 890 2029
rect 890 1872 1026 2029
rect 1026 1872 1046 2029
rect 1046 1872 1172 2029
rect 782 1817 1172 1872
rect 782 1799 870 1817
rect 870 1799 890 1817
rect 890 1799 1026 1817
rect 1026 1799 1046 1817
rect 1046 1799 1172 1817
rect 1212 1423 1260 1653
rect 1260 1423 1280 1653
rect 1280 1423 1416 1653
rect 1416 1423 1436 1653
rect 1436 1423 1572 1653
rect 1572 1423 1592 1653
rect 1592 1423 1602 1653
rect 782 1149 870 1379
rect 870 1149 890 1379
rect 890 1149 1026 1379
rect 1026 1149 1046 1379
rect 1046 1149 1172 1379
rect 1212 876 1260 1106
rect 1260 876 1280 1106
rect 1280 876 1416 1106
rect 1416 876 1436 1106
rect 1436 876 1572 1106
rect 1572 876 1592 1106
rect 1592 876 1602 1106
rect 782 675 870 832
rect 870 675 890 832
rect 890 675 1026 832
rect 1026 675 1046 832
rect 1046 675 1172 832
rect 782 620 1172 675
rect 782 602 870 620
rect 870 602 890 620
rect 890 602 1026 620
rect 1026 602 1046 620
rect 1046 602 1172 620
rect 2524 175 3272 225
<< metal3 >>
rect 0 6502 3312 6692
rect 0 6482 90 6502
rect 110 6482 2518 6502
rect 2538 6482 3312 6502
rect 0 6292 3312 6482
rect 777 3285 1177 6292
rect 777 3235 787 3285
rect 1167 3235 1177 3285
rect 777 2576 1177 3235
rect 777 2346 782 2576
rect 1172 2346 1177 2576
rect 777 2029 1177 2346
rect 777 1799 782 2029
rect 1172 1799 1177 2029
rect 777 1379 1177 1799
rect 777 1149 782 1379
rect 1172 1149 1177 1379
rect 777 832 1177 1149
rect 777 602 782 832
rect 1172 602 1177 832
rect 777 597 1177 602
rect 1207 2850 1607 2855
rect 1207 2620 1212 2850
rect 1602 2620 1607 2850
rect 1207 2303 1607 2620
rect 1207 2073 1212 2303
rect 1602 2073 1607 2303
rect 1207 1653 1607 2073
rect 1207 1423 1212 1653
rect 1602 1423 1607 1653
rect 1207 1106 1607 1423
rect 1207 876 1212 1106
rect 1602 876 1607 1106
rect 1207 400 1607 876
rect 0 225 3312 400
rect 0 175 2524 225
rect 3272 175 3312 225
rect 0 0 3312 175
use limiter_resistor  limiter_resistor_0 ../leaf
timestamp 1798000000
transform 1 0 75 0 1 3631
box 0 -43 50 2543
use limiter_resistor  limiter_resistor_1
timestamp 1798000000
transform 1 0 175 0 1 3631
box 0 -43 50 2543
use limiter_resistor  limiter_resistor_2
timestamp 1798000000
transform 1 0 275 0 1 3631
box 0 -43 50 2543
use limiter_resistor  limiter_resistor_3
timestamp 1798000000
transform 1 0 375 0 1 3631
box 0 -43 50 2543
use limiter_resistor  limiter_resistor_4
timestamp 1798000000
transform 1 0 475 0 1 3631
box 0 -43 50 2543
use limiter_resistor  limiter_resistor_5
timestamp 1798000000
transform 1 0 575 0 1 3631
box 0 -43 50 2543
use limiter_resistor  limiter_resistor_6
timestamp 1798000000
transform 1 0 675 0 1 3631
box 0 -43 50 2543
use limiter_resistor  limiter_resistor_7
timestamp 1798000000
transform 1 0 775 0 1 3631
box 0 -43 50 2543
use limiter_sense  limiter_sense_0 ../leaf
timestamp 1798000000
transform -1 0 2698 0 1 398
box -614 -98 214 527
use limiter_stack  limiter_stack_0 ../leaf
timestamp 1798000000
transform 1 0 2028 0 1 3730
box -176 -160 1176 229
use ntap_ring_corner  ntap_ring_corner_0 ../leaf
timestamp 1798000000
transform 1 0 62 0 1 300
box -62 -62 92 92
use ntap_ring_corner  ntap_ring_corner_1
timestamp 1798000000
transform 1 0 2292 0 1 300
box -62 -62 92 92
use ntap_ring_corner  ntap_ring_corner_2
timestamp 1798000000
transform 1 0 62 0 1 3130
box -62 -62 92 92
use ntap_ring_corner  ntap_ring_corner_3
timestamp 1798000000
transform 1 0 2292 0 1 3130
box -62 -62 92 92
use ntap_ring_straight  ntap_ring_straight_0 ../leaf
timestamp 1798000000
transform 1 0 92 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_1
timestamp 1798000000
transform 1 0 92 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_2
timestamp 1798000000
transform 1 0 292 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_3
timestamp 1798000000
transform 1 0 292 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_4
timestamp 1798000000
transform 1 0 492 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_5
timestamp 1798000000
transform 1 0 492 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_6
timestamp 1798000000
transform 1 0 692 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_7
timestamp 1798000000
transform 1 0 692 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_8
timestamp 1798000000
transform 1 0 892 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_9
timestamp 1798000000
transform 1 0 892 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_10
timestamp 1798000000
transform 1 0 1092 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_11
timestamp 1798000000
transform 1 0 1092 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_12
timestamp 1798000000
transform 1 0 1292 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_13
timestamp 1798000000
transform 1 0 1292 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_14
timestamp 1798000000
transform 1 0 1492 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_15
timestamp 1798000000
transform 1 0 1492 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_16
timestamp 1798000000
transform 1 0 1692 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_17
timestamp 1798000000
transform 1 0 1692 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_18
timestamp 1798000000
transform 1 0 1892 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_19
timestamp 1798000000
transform 1 0 1892 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_20
timestamp 1798000000
transform 1 0 2092 0 1 300
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_21
timestamp 1798000000
transform 1 0 2092 0 1 3130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_22
timestamp 1798000000
transform 0 -1 92 1 0 330
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_23
timestamp 1798000000
transform 0 -1 2322 1 0 330
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_24
timestamp 1798000000
transform 0 -1 92 1 0 530
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_25
timestamp 1798000000
transform 0 -1 2322 1 0 530
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_26
timestamp 1798000000
transform 0 -1 92 1 0 730
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_27
timestamp 1798000000
transform 0 -1 2322 1 0 730
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_28
timestamp 1798000000
transform 0 -1 92 1 0 930
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_29
timestamp 1798000000
transform 0 -1 2322 1 0 930
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_30
timestamp 1798000000
transform 0 -1 92 1 0 1130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_31
timestamp 1798000000
transform 0 -1 2322 1 0 1130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_32
timestamp 1798000000
transform 0 -1 92 1 0 1330
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_33
timestamp 1798000000
transform 0 -1 2322 1 0 1330
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_34
timestamp 1798000000
transform 0 -1 92 1 0 1530
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_35
timestamp 1798000000
transform 0 -1 2322 1 0 1530
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_36
timestamp 1798000000
transform 0 -1 92 1 0 1730
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_37
timestamp 1798000000
transform 0 -1 2322 1 0 1730
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_38
timestamp 1798000000
transform 0 -1 92 1 0 1930
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_39
timestamp 1798000000
transform 0 -1 2322 1 0 1930
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_40
timestamp 1798000000
transform 0 -1 92 1 0 2130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_41
timestamp 1798000000
transform 0 -1 2322 1 0 2130
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_42
timestamp 1798000000
transform 0 -1 92 1 0 2330
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_43
timestamp 1798000000
transform 0 -1 2322 1 0 2330
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_44
timestamp 1798000000
transform 0 -1 92 1 0 2530
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_45
timestamp 1798000000
transform 0 -1 2322 1 0 2530
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_46
timestamp 1798000000
transform 0 -1 92 1 0 2730
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_47
timestamp 1798000000
transform 0 -1 2322 1 0 2730
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_48
timestamp 1798000000
transform 0 -1 92 1 0 2930
box 0 -62 200 92
use ntap_ring_straight  ntap_ring_straight_49
timestamp 1798000000
transform 0 -1 2322 1 0 2930
box 0 -62 200 92
use pmos_finger  pmos_finger_0 ../leaf
timestamp 1798000000
transform 1 0 397 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_1
timestamp 1798000000
transform -1 0 583 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_2
timestamp 1798000000
transform 1 0 553 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_3
timestamp 1798000000
transform -1 0 739 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_4
timestamp 1798000000
transform 1 0 709 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_5
timestamp 1798000000
transform -1 0 895 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_6
timestamp 1798000000
transform 1 0 865 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_7
timestamp 1798000000
transform -1 0 1051 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_8
timestamp 1798000000
transform 1 0 1021 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_9
timestamp 1798000000
transform -1 0 1207 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_10
timestamp 1798000000
transform 1 0 1177 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_11
timestamp 1798000000
transform -1 0 1363 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_12
timestamp 1798000000
transform 1 0 1333 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_13
timestamp 1798000000
transform -1 0 1519 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_14
timestamp 1798000000
transform 1 0 1489 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_15
timestamp 1798000000
transform -1 0 1675 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_16
timestamp 1798000000
transform 1 0 1645 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_17
timestamp 1798000000
transform -1 0 1831 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_18
timestamp 1798000000
transform 1 0 1801 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_19
timestamp 1798000000
transform -1 0 1987 0 1 668
box -62 -135 170 1062
use pmos_finger  pmos_finger_20
timestamp 1798000000
transform 1 0 397 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_21
timestamp 1798000000
transform -1 0 583 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_22
timestamp 1798000000
transform 1 0 553 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_23
timestamp 1798000000
transform -1 0 739 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_24
timestamp 1798000000
transform 1 0 709 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_25
timestamp 1798000000
transform -1 0 895 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_26
timestamp 1798000000
transform 1 0 865 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_27
timestamp 1798000000
transform -1 0 1051 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_28
timestamp 1798000000
transform 1 0 1021 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_29
timestamp 1798000000
transform -1 0 1207 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_30
timestamp 1798000000
transform 1 0 1177 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_31
timestamp 1798000000
transform -1 0 1363 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_32
timestamp 1798000000
transform 1 0 1333 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_33
timestamp 1798000000
transform -1 0 1519 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_34
timestamp 1798000000
transform 1 0 1489 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_35
timestamp 1798000000
transform -1 0 1675 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_36
timestamp 1798000000
transform 1 0 1645 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_37
timestamp 1798000000
transform -1 0 1831 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_38
timestamp 1798000000
transform 1 0 1801 0 1 1865
box -62 -135 170 1062
use pmos_finger  pmos_finger_39
timestamp 1798000000
transform -1 0 1987 0 1 1865
box -62 -135 170 1062
<< labels >>
rlabel metal2 2673 3420 2803 3470 0 ldc_gate
rlabel metal2 775 3330 2604 3380 0 ldc_shunt
rlabel metal3 1606 6442 1706 6542 0 HIGH
port 1 nsew
rlabel metal3 1606 150 1706 250 0 VSS
port 2 nsew
<< end >>
