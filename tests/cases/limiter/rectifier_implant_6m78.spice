* test input written here: the engine's netlist of implant-6m78 with the DC limiter and the RF limiters on RFP and RFN
.subckt rectifier_implant_6m78 RFP RFN VOUT VSS
XMP1 VOUT VOUT RFP VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=500
XMP2 VOUT VOUT RFN VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=500
XMN1 RFP RFN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=75
XMN2 RFN RFP VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=75

XLDC_ST1 ldc_gate ldc_gate VOUT VOUT sg13_hv_pmos w=0.5u l=10u ng=1
XLDC_MR ldc_gate ldc_gate VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XLDC_SN ldc_shunt ldc_gate VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XLDC_R1 VOUT ldc_r1 VSS rppd w=0.5u l=25u b=0
XLDC_R2 ldc_r1 ldc_r2 VSS rppd w=0.5u l=25u b=0
XLDC_R3 ldc_r2 ldc_r3 VSS rppd w=0.5u l=25u b=0
XLDC_R4 ldc_r3 ldc_r4 VSS rppd w=0.5u l=25u b=0
XLDC_R5 ldc_r4 ldc_r5 VSS rppd w=0.5u l=25u b=0
XLDC_R6 ldc_r5 ldc_r6 VSS rppd w=0.5u l=25u b=0
XLDC_R7 ldc_r6 ldc_r7 VSS rppd w=0.5u l=25u b=0
XLDC_R8 ldc_r7 ldc_shunt VSS rppd w=0.5u l=25u b=0
XLDC_SH VSS ldc_shunt VOUT VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=40

XLRFP_ST1 lrfp_stack1 lrfp_stack1 RFP RFP sg13_hv_pmos w=0.5u l=10u ng=1
XLRFP_ST2 lrfp_gate lrfp_gate lrfp_stack1 lrfp_stack1 sg13_hv_pmos w=0.5u l=10u ng=1
XLRFP_MR lrfp_gate lrfp_gate VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XLRFP_SN lrfp_shunt lrfp_gate VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XLRFP_R1 RFP lrfp_r1 VSS rppd w=0.5u l=25u b=0
XLRFP_R2 lrfp_r1 lrfp_r2 VSS rppd w=0.5u l=25u b=0
XLRFP_R3 lrfp_r2 lrfp_r3 VSS rppd w=0.5u l=25u b=0
XLRFP_R4 lrfp_r3 lrfp_r4 VSS rppd w=0.5u l=25u b=0
XLRFP_R5 lrfp_r4 lrfp_r5 VSS rppd w=0.5u l=25u b=0
XLRFP_R6 lrfp_r5 lrfp_r6 VSS rppd w=0.5u l=25u b=0
XLRFP_R7 lrfp_r6 lrfp_r7 VSS rppd w=0.5u l=25u b=0
XLRFP_R8 lrfp_r7 lrfp_shunt VSS rppd w=0.5u l=25u b=0
XLRFP_SH VSS lrfp_shunt RFP RFP sg13_hv_pmos w=10u l=0.4u ng=1 m=40

XLRFN_ST1 lrfn_stack1 lrfn_stack1 RFN RFN sg13_hv_pmos w=0.5u l=10u ng=1
XLRFN_ST2 lrfn_gate lrfn_gate lrfn_stack1 lrfn_stack1 sg13_hv_pmos w=0.5u l=10u ng=1
XLRFN_MR lrfn_gate lrfn_gate VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XLRFN_SN lrfn_shunt lrfn_gate VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XLRFN_R1 RFN lrfn_r1 VSS rppd w=0.5u l=25u b=0
XLRFN_R2 lrfn_r1 lrfn_r2 VSS rppd w=0.5u l=25u b=0
XLRFN_R3 lrfn_r2 lrfn_r3 VSS rppd w=0.5u l=25u b=0
XLRFN_R4 lrfn_r3 lrfn_r4 VSS rppd w=0.5u l=25u b=0
XLRFN_R5 lrfn_r4 lrfn_r5 VSS rppd w=0.5u l=25u b=0
XLRFN_R6 lrfn_r5 lrfn_r6 VSS rppd w=0.5u l=25u b=0
XLRFN_R7 lrfn_r6 lrfn_r7 VSS rppd w=0.5u l=25u b=0
XLRFN_R8 lrfn_r7 lrfn_shunt VSS rppd w=0.5u l=25u b=0
XLRFN_SH VSS lrfn_shunt RFN RFN sg13_hv_pmos w=10u l=0.4u ng=1 m=40
.ends rectifier_implant_6m78
