* test_nmos_finger: one hv nmos leaf finger inside a closed p+ ring
.subckt test_nmos_finger D G S B
XM1 D G S B sg13_hv_nmos w=10u l=0.45u ng=1
.ends test_nmos_finger
