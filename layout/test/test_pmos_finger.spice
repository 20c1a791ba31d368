* test_pmos_finger: one hv pmos leaf finger with its well tie, inside a closed n+ ring
.subckt test_pmos_finger D G S B
XM1 D G S B sg13_hv_pmos w=10u l=0.40u ng=1
.ends test_pmos_finger
