* pair, schematic of the test extraction without XMN1
.subckt pair RFP RFN VOUT VSS
XMP1 VOUT VOUT RFP VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=4
XMP2 VOUT VOUT RFN VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=2
.ends pair
