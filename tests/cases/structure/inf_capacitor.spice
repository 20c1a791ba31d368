* the same bridge as grouped devices behind wiring resistors, drain and source swapped on one
.subckt bridge RFP RFN VOUT VSS
Xa1 vss_a1 rfn_a1 RFP VSS sg13_hv_nmos w=20u l=0.45u ng=2
Xa2 RFN RFP VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
Xa3 VOUT vout_a3 RFP VOUT sg13_hv_pmos w=20u l=0.4u ng=2
Xa4 VOUT vout_a4 rfp_a4 VOUT sg13_hv_pmos w=20u l=0.4u ng=2
Xa5 VOUT VOUT RFN VOUT sg13_hv_pmos w=40u l=0.4u ng=4
R1 VSS vss_a1 0.5
R2 RFN rfn_a1 2.0
R3 vout_a3 VOUT 1.5
R4 VOUT vout_a4 1.5
R5 rfp_a4 RFP 0.25
C1 RFP VSS inf
.ends bridge
