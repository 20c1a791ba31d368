* one finger, three parallel drain branches and an unbalanced bridge on the source
.subckt parallel A B G W
X0 d0 g0 s0 w0 sg13_hv_nmos w=10u l=0.45u
R1 A d0 0.002k
R2 A d0 3
R3 A m1 1
R4 m1 d0 5
R5 B n1 1
R6 B n2 2
R7 n1 n2 3
R8 n1 s0 4
R9 n2 s0 5
R10 G g0 15.1545
R11 W w0 36.9872
.ends parallel
