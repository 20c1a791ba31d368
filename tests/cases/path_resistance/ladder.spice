* three fingers along a strap fed at one end
.subckt ladder P Q G W
X0 d0 g0 s0 w0 sg13_hv_pmos w=10u l=0.4u
X1 d1 g1 s1 w1 sg13_hv_pmos w=10u l=0.4u
X2 d2 g2 s2 w2 sg13_hv_pmos w=10u l=0.4u
R1 P n1 1
R2 n1 n2 1
R3 n2 n3 1
R4 n1 d0 2
R5 n2 d1 2
R6 n3 d2 2
R7 Q s0 3
R8 Q s1 3
R9 Q s2 3
R10 s0 s1 1
R11 G g0 10
R12 G g1 10
R13 G g2 10
R14 W w0 30
R15 W w1 30
R16 W w2 30
.ends ladder
