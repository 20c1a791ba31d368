magic
tech ihp-sg13g2
timestamp 1798000000
<< hvnmos >>
rect -500 320 -100 370
rect 0 0 100 400
<< hvndiff >>
rect -34 393 0 400
rect -534 363 -500 370
rect -534 327 -527 363
rect -511 327 -500 363
rect -534 320 -500 327
rect -100 363 -66 370
rect -100 327 -89 363
rect -73 327 -66 363
rect -100 320 -66 327
rect -34 7 -27 393
rect -11 7 0 393
rect -34 0 0 7
rect 100 393 134 400
rect 100 7 111 393
rect 127 7 134 393
rect 100 0 134 7
<< hvndiffc >>
rect -527 327 -511 363
rect -89 327 -73 363
rect -27 7 -11 393
rect 111 7 127 393
<< hvpsubdiff >>
rect -614 520 214 527
rect -614 504 -570 520
rect 170 504 214 520
rect -614 497 214 504
rect -614 -68 -584 497
rect -614 -75 214 -68
rect -614 -91 -570 -75
rect 170 -91 214 -75
rect -614 -98 214 -91
<< hvpsubdiffcont >>
rect -570 504 170 520
rect -570 -91 170 -75
<< poly >>
rect 0 440 100 447
rect 0 424 11 440
rect 89 424 100 440
rect -500 400 -100 407
rect 0 400 100 424
rect -500 384 -400 400
rect -116 384 -100 400
rect -500 370 -100 384
rect -500 302 -100 320
rect 0 -18 100 0
<< polycont >>
rect 11 424 89 440
rect -400 384 -116 400
<< metal1 >>
rect -612 520 212 525
rect -612 504 -570 520
rect 170 504 212 520
rect -612 499 212 504
rect -612 358 -586 499
rect -94 440 94 465
rect -94 424 11 440
rect 89 424 94 440
rect -94 419 94 424
rect -94 405 -68 419
rect -405 400 -68 405
rect -405 384 -400 400
rect -116 384 -68 400
rect -405 379 -68 384
rect -532 363 -506 368
rect -532 358 -527 363
rect -612 332 -527 358
rect -612 -70 -586 332
rect -532 327 -527 332
rect -511 327 -506 363
rect -532 322 -506 327
rect -94 363 -68 379
rect -94 327 -89 363
rect -73 327 -68 363
rect -94 322 -68 327
rect -32 393 -6 398
rect -32 7 -27 393
rect -11 7 -6 393
rect -32 -70 -6 7
rect 106 393 132 398
rect 106 7 111 393
rect 127 7 132 393
rect 106 2 132 7
rect 186 -70 212 499
rect -612 -75 212 -70
rect -612 -91 -570 -75
rect 170 -91 212 -75
rect -612 -96 212 -91
<< end >>
