* clamp: output of the DC limiter with iclamp forced into VOUT, and its knee

.param knee_current = 100e-6

* The bodies of the rppd segments reach only capacitors in an extraction, so every node gets
* 1 Tohm to ground to keep the operating point from going singular.
.options rshunt = 1e12
.param sweep_points = 280

.csparam clamp_current = {iclamp}
.csparam sweep_step = {iclamp / sweep_points}
.csparam knee_at = {knee_current}

* inputs held at VSS, no load
Vhold_p RFP 0 0
Vhold_n RFN 0 0
Xdut RFP RFN VOUT 0 rectifier_implant_6m78
Iclamp 0 VOUT {iclamp}

.control
set num_threads=1

* A failed measure leaves its vector as it was, so each starts below any value it can take.
op
let vout_at_clamp = -1e30
let vout_at_clamp = v(vout)
if vout_at_clamp < -1e29
  echo "Error: clamp: no operating point at iclamp"
  quit 1
end
set clamp_output = "$&vout_at_clamp"

* A knee current above iclamp lies outside the sweep and fails its measure.
dc Iclamp 0 $&clamp_current $&sweep_step
let vout_at_knee = -1e30
meas dc vout_at_knee find v(vout) at=$&knee_at > /dev/null
if vout_at_knee < -1e29
  echo "Error: clamp: no knee within the sweep"
  quit 1
end

echo "vout_v = $clamp_output"
echo "vknee_v = $&vout_at_knee"
.endc

.end
