* one finger, drain strap in series, source on the port node
.subckt series A B G W
X0 d0 g0 B w0 sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.4u pre_layout=0
R1 A n1 1500m
R2 n1 n2 500M
R3 n2 n3 250000u
R4 n3 n4 1e8N
R5 n4 n5 5e10p
R6 n5 d0
+ 2.5e-7MEG
R7 n2 spur1 1k
R8 spur1 spur2 2Meg
R9 G g0 0
R10 W w0 35.2182
C1 d0 g0 2.0892e-16
C2 A W 1e-15
.ends series
