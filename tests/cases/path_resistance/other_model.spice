* rectifier bridge, two PMOS and three NMOS fingers per transistor
.subckt rectifier RFP RFN VOUT VSS
X0 x0d x0g x0s x0b sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.4u
+ pre_layout=0
X1 x1d x1g x1s x1b sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.4u
+ pre_layout=0
X2 x2d x2g x2s x2b sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.4u
+ pre_layout=0
X3 x3d x3g x3s x3b sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.4u
+ pre_layout=0
X4 x4d x4g x4s x4b sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u
+ pre_layout=0
X5 x5d x5g x5s x5b sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u
+ pre_layout=0
X6 x6d x6g x6s x6b sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u
+ pre_layout=0
X7 x7d x7g x7s x7b sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u
+ pre_layout=0
X8 x8d x8g x8s x8b sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u
+ pre_layout=0
X9 x9d x9g x9s x9b sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u
+ pre_layout=0
Rp1 RFP rp0 0.1
Rp2 rp0 rpa 0.2
Rp3 rp0 rpb 0.3
Rp4 rpa rpb 0.5
Rp5 rpa x0d 0.4
Rp6 rpa x1s 0.4
Rp7 rpb x4d 0.6
Rp8 rpb x5s 0.6
Rp9 rpb x6d 0.6
Rg7 x7g RFP 2.0
Rg8 x8g RFP 2.0
Rg9 x9g RFP 2.0
Rv1 VOUT v0 0.05
Rv2 v0 va 0.1
Rv3 v0 vb 0.1
Rv4 va x0s 0.3
Rv5 va x1d 0.3
Rv6 vb x2s 0.2
Rv7 vb x3s 0.2
Rg0 x0g VOUT 1.0
Rg1 x1g VOUT 1.0
Rg2 x2g VOUT 1.0
Rg3 x3g VOUT 1.0
Rb0 x0b v0 3.0
Rb1 x1b v0 3.0
Rb2 x2b v0 3.0
Rb3 x3b v0 3.0
Rs1 VSS s0 0.1
Rs2 s0 sb 0.2
Rs3 s0 x4s 0.9
Rs4 s0 x5d 0.9
Rs5 s0 x6s 0.9
Rs6 sb x7s 0.6
Rs7 sb x8d 0.6
Rs8 sb x9s 0.6
Rb4 x4b VSS 3.0
Rb5 x5b VSS 3.0
Rb6 x6b VSS 3.0
Rb7 x7b VSS 3.0
Rb8 x8b VSS 3.0
Rb9 x9b VSS 3.0
Rn1 RFN rn0 0.2
Rn2 rn0 rnb 0.1
Rn3 rn0 x2d 0.4
Rn4 rn0 x3d 0.4
Rn5 rnb x7d 1.317
Rn6 rnb x8s 1.317
Rn7 rnb x9d 1.317
Rg4 x4g RFN 2.0
Rg5 x5g RFN 2.0
Rg6 x6g RFN 2.0
C0 x0d x0s 6.389e-16
C1 x4d x4s 5.7887e-16
C2 VOUT VSS 1.2e-13
Rfloat0 untied_substrate 0 1e15
X10 VOUT lim0 rsil w=0.5u l=2u
Rsubstrate untied_substrate 0 1m
.ends rectifier
