* operating point of the connected devices, set apart from the table sweeps

.param nmos_a_vgs = 3.0
.param nmos_a_vds = 0.1
.param nmos_b_vgs = 3.0
.param nmos_b_vds = 0.1
.param diode_a_vsd = 0.6
.param diode_b_vsd = 0.6
.param stack_a_vsd = 0.6
.param stack_b_vsd = 0.6

* VSS, VOUT and the stack's low terminal are the references
Vvss vss 0 0
Vvout vout 0 1.0
Vlow low 0 0.5

Vna_drain rfa vss {nmos_a_vds}
Vna_gate rfb_a vss {nmos_a_vgs}
Vnb_drain rfb vss {nmos_b_vds}
Vnb_gate rfa_b vss {nmos_b_vgs}
Vda ind_a vout {diode_a_vsd}
Vdb ind_b vout {diode_b_vsd}
Vsa ins_a low {stack_a_vsd}
Vsb ins_b low {stack_b_vsd}

.control
set num_threads=1
op
let nmos_a = -i(vna_drain)
let nmos_b = -i(vnb_drain)
let diode_a = -i(vda)
let diode_b = -i(vdb)
let stack_a = -i(vsa)
let stack_b = -i(vsb)
echo "nmos_a_id_a = $&nmos_a"
echo "nmos_b_id_a = $&nmos_b"
echo "diode_a_id_a = $&diode_a"
echo "diode_b_id_a = $&diode_b"
echo "stack_a_id_a = $&stack_a"
echo "stack_b_id_a = $&stack_b"
.endc

.end
