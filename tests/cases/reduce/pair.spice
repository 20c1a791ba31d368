* pair, the full netlist of the test extraction
.subckt pair_flat RFP RFN VOUT VSS
X0 VOUT.t1 VOUT.g1 RFP.t1 VOUT.b1 sg13_hv_pmos w=10u l=0.4u
X1 RFP.t2 VOUT.g2 VOUT.t1 VOUT.b1 sg13_hv_pmos w=10u l=0.4u
X2 VOUT.t2 VOUT.g3 RFP.t2 VOUT.b1 sg13_hv_pmos w=10u l=0.4u
X3 RFP.t3 VOUT.g4 VOUT.t2 VOUT.b1 sg13_hv_pmos w=10u l=0.4u
X4 VOUT.t3 VOUT.g5 RFN.t1 VOUT.b1 sg13_hv_pmos w=10u l=0.4u
X5 RFN.t2 VOUT.g6 VOUT.t3 VOUT.b1 sg13_hv_pmos w=10u l=0.4u
X6 RFP.t4 RFN.g1 VSS.t1 VSS.b1 sg13_hv_nmos w=10u l=0.45u
X7 VSS.t2 RFN.g2 RFP.t4 VSS.b1 sg13_hv_nmos w=10u l=0.45u
R0 RFP RFP.n1 0.5
R1 RFP.n1 RFP.t1 1
R2 RFP.n1 RFP.n2 0.2
R3 RFP.n2 RFP.t2 1
R4 RFP.n2 RFP.n3 0.2
R5 RFP.n3 RFP.t3 1
R6 RFP RFP.t4 2
R7 VOUT VOUT.n1 0.5
R8 VOUT.n1 VOUT.t1 1
R9 VOUT.n1 VOUT.n2 0.2
R10 VOUT.n2 VOUT.t2 1
R11 VOUT.n2 VOUT.n3 0.2
R12 VOUT.n3 VOUT.t3 1
R13 VOUT.n1 VOUT.g1 100
R14 VOUT.n1 VOUT.g2 100
R15 VOUT.n2 VOUT.g3 100
R16 VOUT.n2 VOUT.g4 100
R17 VOUT.n3 VOUT.g5 100
R18 VOUT.n3 VOUT.g6 100
R19 VOUT VOUT.b1 10
R20 RFN RFN.t1 1
R21 RFN RFN.t2 1.5
R22 RFN RFN.g1 50
R23 RFN RFN.g2 50
R24 VSS VSS.t1 1
R25 VSS VSS.t2 1
R26 VSS VSS.b1 5
C0 VOUT RFP 5f
C1 RFN RFP 2f
C2 RFP VSS 33f
C3 VOUT VSS 12f
C4 RFN VSS 22f
C5 RFP.n1 VSS 1f $ **FLOATING
C6 RFP.n2 VSS 1f $ **FLOATING
C7 RFP.n3 VSS 1f $ **FLOATING
C8 RFP.t1 VSS 0.5f $ **FLOATING
C9 RFP.t2 VSS 0.5f $ **FLOATING
C10 RFP.t3 VSS 0.5f $ **FLOATING
C11 RFP.t4 VSS 0.5f $ **FLOATING
C12 VOUT.n1 VSS 1f $ **FLOATING
C13 VOUT.n2 VSS 1f $ **FLOATING
C14 VOUT.n3 VSS 1f $ **FLOATING
C15 VOUT.t1 VSS 0.5f $ **FLOATING
C16 VOUT.t2 VSS 0.5f $ **FLOATING
C17 VOUT.t3 VSS 0.5f $ **FLOATING
C18 VOUT.g1 VSS 0.2f $ **FLOATING
C19 VOUT.g2 VSS 0.2f $ **FLOATING
C20 VOUT.g3 VSS 0.2f $ **FLOATING
C21 VOUT.g4 VSS 0.2f $ **FLOATING
C22 VOUT.g5 VSS 0.2f $ **FLOATING
C23 VOUT.g6 VSS 0.2f $ **FLOATING
C24 VOUT.b1 VSS 0.8f $ **FLOATING
C25 RFN.t1 VSS 0.5f $ **FLOATING
C26 RFN.t2 VSS 0.5f $ **FLOATING
C27 RFN.g1 VSS 0.2f $ **FLOATING
C28 RFN.g2 VSS 0.2f $ **FLOATING
.ends pair_flat
