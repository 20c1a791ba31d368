* schematic of the limiter probe extracted in limiter.ext: one stack PMOS, the mirror and sense NMOS, two rppd segments and three shunt fingers
.subckt limiter_probe VOUT VSS
XLDC_ST1 ldc_gate ldc_gate VOUT VOUT sg13_hv_pmos w=0.5u l=10u ng=1
XLDC_MR ldc_gate ldc_gate VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XLDC_SN ldc_shunt ldc_gate VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XLDC_R1 VOUT ldc_r1 VSS rppd w=0.5u l=25u b=0
XLDC_R2 ldc_r1 ldc_shunt VSS rppd w=0.5u l=25u b=0
XLDC_SH VSS ldc_shunt VOUT VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=3
.ends limiter_probe
