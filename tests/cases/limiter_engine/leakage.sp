* leakage: current of the limiters of a rectifier with VOUT held and the inputs at VSS

.param vheld = 2.0

Vout VOUT 0 {vheld}
Vrfp RFP 0 0
Vrfn RFN 0 0
Xdut RFP RFN VOUT 0 rectifier_implant_6m78

.control
set num_threads=1
op
let leakage = -i(vout)
echo "leakage_a = $&leakage"
.endc

.end
