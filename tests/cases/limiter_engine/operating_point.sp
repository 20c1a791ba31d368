* operating point of the limiter's own devices, set apart from the table sweeps

.param stack_a_vsd = 1.0
.param stack_b_vsd = 1.0
.param mirror_a_vgs = 0.8
.param mirror_b_vgs = 0.8
.param sense_a_vgs = 0.8
.param sense_b_vgs = 0.8

* VSS and the stack's low terminal are the references
Vvss vss 0 0
Vlow low 0 0.5

Vsa ins_a low {stack_a_vsd}
Vsb ins_b low {stack_b_vsd}
Vma mg_a vss {mirror_a_vgs}
Vmb mg_b vss {mirror_b_vgs}
Vna sg_a vss {sense_a_vgs}
Vnb sg_b vss {sense_b_vgs}

.control
set num_threads=1
op
let stack_a = -i(vsa)
let stack_b = -i(vsb)
let mirror_a = -i(vma)
let mirror_b = -i(vmb)
let sense_a = -i(vna)
let sense_b = -i(vnb)
echo "stack_a_id_a = $&stack_a"
echo "stack_b_id_a = $&stack_b"
echo "mirror_a_id_a = $&mirror_a"
echo "mirror_b_id_a = $&mirror_b"
echo "sense_a_id_a = $&sense_a"
echo "sense_b_id_a = $&sense_b"
.endc

.end
