* limiter.spice as an extraction names it: Magic's pieces of a net (VOUT.t1), signoff's
* (ldc_gate__label5xt2), unlabelled nets between the segments, bodies that only hold capacitance
.subckt bridge RFP RFN VOUT VSS
Xa1 VSS RFN RFP VSS sg13_hv_nmos w=20u l=0.45u ng=2
Xa2 RFN RFP VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
Xa3 VOUT VOUT RFP VOUT sg13_hv_pmos w=40u l=0.4u ng=4
Xa4 VOUT VOUT RFN VOUT sg13_hv_pmos w=40u l=0.4u ng=4
X10 ldc_gate__label5xt2 ldc_gate__label5xt3 VOUT.t7 VOUT.t8 sg13_hv_pmos w=0.5u l=10u
X11 VSS.t4 ldc_gate__label5xt4 ldc_gate__label5xt5 VSS.t5 sg13_hv_nmos w=0.5u l=4u
X12 ldc_shunt.t1 ldc_gate__label5xt6 VSS.t6 VSS.t7 sg13_hv_nmos w=4u l=1u
X13 VOUT.t9 a_8950_n2586.t1 VSS.t8 rppd l=25u w=0.5u
X14 a_8950_n2586.t0 net_44_75_n12_93 VSS.t9 rppd l=25u w=0.5u postsim=1
X15 net_44_75_n12_93__a_9950_n2586t0 ldc_shunt.t2 VSS.t10 rppd l=25u w=0.5u
X16 VOUT.t10 ldc_shunt.t3 VSS.t11 VOUT.t11 sg13_hv_pmos w=20u l=0.4u ng=2
R1 VOUT VOUT.t7 0.5
R2 VOUT VOUT.t8 0.5
R3 VOUT VOUT.t9 0.5
R4 VOUT VOUT.t10 0.5
R5 VOUT VOUT.t11 0.5
R6 ldc_gate__label5xt2 ldc_gate__label5xt3 1
R7 ldc_gate__label5xt3 ldc_gate__label5xt4 1
R8 ldc_gate__label5xt4 ldc_gate__label5xt5 1
R9 ldc_gate__label5xt5 ldc_gate__label5xt6 1
R10 ldc_shunt.t1 ldc_shunt.t2 1
R11 ldc_shunt.t2 ldc_shunt.t3 1
R12 a_8950_n2586.t0 a_8950_n2586.t1 84.4
R13 net_44_75_n12_93 net_44_75_n12_93__a_9950_n2586t0 84.4
R14 VSS VSS.t4 0.5
R15 VSS VSS.t5 0.5
R16 VSS VSS.t6 0.5
R17 VSS VSS.t7 0.5
R18 VSS VSS.t8 0.5
R19 VSS VSS.t9 0.5
R20 VSS VSS.t10 0.5
R21 VSS VSS.t11 0.5
C1 a_8950_n2500# VSS 3.2f
C2 a_8950_n2586.t0 ldc_shunt.t2 0.8f
C3 net_44_75_n12_93 VOUT.t9 0.1f
.ends bridge
