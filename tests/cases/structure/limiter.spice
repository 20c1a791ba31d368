* the bridge of bridge.spice with the DC limiter: one stack PMOS, three rppd segments, two shunt fingers
.subckt bridge RFP RFN VOUT VSS
XMP1 VOUT VOUT RFP VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=4
XMP2 VOUT VOUT RFN VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=4
XMN1 RFP RFN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=2
XMN2 RFN RFP VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=2
XLDC_ST1 ldc_gate ldc_gate VOUT VOUT sg13_hv_pmos w=0.5u l=10u ng=1
XLDC_MR ldc_gate ldc_gate VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XLDC_SN ldc_shunt ldc_gate VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XLDC_R1 VOUT ldc_r1 VSS rppd w=0.5u l=25u b=0
XLDC_R2 ldc_r1 ldc_r2 VSS rppd w=0.5u l=25u b=0
XLDC_R3 ldc_r2 ldc_shunt VSS rppd w=0.5u l=25u b=0
XLDC_SH VSS ldc_shunt VOUT VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=2
.ends bridge
