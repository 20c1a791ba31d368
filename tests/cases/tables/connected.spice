* the three devices as the bridge and the limiter connect them, two of each

* cross-coupled switch: drain at the input, gate at the opposite input
XNA rfa rfb_a vss vss sg13_hv_nmos w=10u l=0.45u ng=1
XNB rfb rfa_b vss vss sg13_hv_nmos w=10u l=0.45u ng=1

* rectifier PMOS: source at the input, gate, drain and well at VOUT
XDA vout vout ind_a vout sg13_hv_pmos w=10u l=0.40u ng=1
XDB vout vout ind_b vout sg13_hv_pmos w=10u l=0.40u ng=1

* limiter stack PMOS: diode-connected toward the low terminal, well at its source
XSA low low ins_a ins_a sg13_hv_pmos w=10u l=0.40u ng=1
XSB low low ins_b ins_b sg13_hv_pmos w=10u l=0.40u ng=1
