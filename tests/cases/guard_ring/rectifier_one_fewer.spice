* rectifier_implant_6m78 with one NMOS finger fewer than its layout: XMN2 has m=24
.subckt rectifier_implant_6m78 RFP RFN VOUT VSS
XMP1 VOUT VOUT RFP VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=100
XMP2 VOUT VOUT RFN VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=100
XMN1 RFP RFN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=25
XMN2 RFN RFP VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=24
.ends rectifier_implant_6m78
