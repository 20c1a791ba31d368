* test_limiter: one limiter of the DC form, one stack device, eight rppd segments and a shunt of 40 PMOS fingers
.subckt test_limiter HIGH VSS
XLDC_ST1 ldc_gate ldc_gate HIGH HIGH sg13_hv_pmos w=0.5u l=10u ng=1
XLDC_MR ldc_gate ldc_gate VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XLDC_SN ldc_shunt ldc_gate VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XLDC_R1 HIGH ldc_r1 VSS rppd w=0.5u l=25u b=0
XLDC_R2 ldc_r1 ldc_r2 VSS rppd w=0.5u l=25u b=0
XLDC_R3 ldc_r2 ldc_r3 VSS rppd w=0.5u l=25u b=0
XLDC_R4 ldc_r3 ldc_r4 VSS rppd w=0.5u l=25u b=0
XLDC_R5 ldc_r4 ldc_r5 VSS rppd w=0.5u l=25u b=0
XLDC_R6 ldc_r5 ldc_r6 VSS rppd w=0.5u l=25u b=0
XLDC_R7 ldc_r6 ldc_r7 VSS rppd w=0.5u l=25u b=0
XLDC_R8 ldc_r7 ldc_shunt VSS rppd w=0.5u l=25u b=0
XLDC_SH VSS ldc_shunt HIGH HIGH sg13_hv_pmos w=10u l=0.4u ng=1 m=40
.ends test_limiter
