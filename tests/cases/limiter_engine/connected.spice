* the limiter's own devices as the limiter connects them, two of each

* stack PMOS: diode-connected toward the low terminal, well at its source
XSA low low ins_a ins_a sg13_hv_pmos w=0.5u l=10u ng=1
XSB low low ins_b ins_b sg13_hv_pmos w=0.5u l=10u ng=1

* mirror NMOS, diode-connected
XMA mg_a mg_a vss vss sg13_hv_nmos w=0.5u l=4u ng=1
XMB mg_b mg_b vss vss sg13_hv_nmos w=0.5u l=4u ng=1

* sense NMOS, drain at its gate so that it saturates
XNA sg_a sg_a vss vss sg13_hv_nmos w=4u l=1u ng=1
XNB sg_b sg_b vss vss sg13_hv_nmos w=4u l=1u ng=1
