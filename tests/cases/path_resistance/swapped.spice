* drain and source swapped from finger to finger, fingers told apart by gate and model
.subckt swapped A B G H W
X0 a0 g0 b0 w0 sg13_hv_pmos w=10u l=0.4u
X1 b1 g1 a1 w1 sg13_hv_pmos w=10u l=0.4u
X2 a2 h2 b2 w2 sg13_hv_pmos w=10u l=0.4u
X3 a3 g3 b3 w3 sg13_hv_nmos w=10u l=0.45u
R1 A am 0.5
R2 am a0 1
R3 am a1 1
R4 am a2 1
R5 am a3 1
R6 B b0 1
R7 B b1 1
R8 B b2 1
R9 B b3 1
R10 G g0 10
R11 G g1 10
R12 H h2 10
R13 G g3 10
R14 W w0 30
R15 W w1 30
R16 W w2 30
R17 W w3 30
.ends swapped
