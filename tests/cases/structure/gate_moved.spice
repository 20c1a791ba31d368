* bridge of 2 x 4 PMOS and 2 x 2 NMOS fingers
.subckt bridge RFP RFN VOUT VSS
XMP1 VOUT VOUT RFP VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=4
XMP2 VOUT VOUT RFN VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=4
XMN1 RFP RFN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=2
XMN2 RFN RFN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=2
.ends bridge
