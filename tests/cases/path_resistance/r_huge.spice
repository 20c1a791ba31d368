* a resistor value of 1e400
.subckt cell A B G W
X0 d0 g0 s0 w0 sg13_hv_pmos w=10u l=0.4u
R1 A d0 1
R2 B s0 1
R3 G g0 10
R4 W w0 1e400
.ends cell
