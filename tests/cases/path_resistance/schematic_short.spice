* schematic of the small bridge without MN2
.subckt rectifier RFP RFN VOUT VSS
XMP1 VOUT VOUT RFP VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=2
XMP2 VOUT VOUT RFN VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=2
XMN1 RFP RFN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=3
.ends rectifier
