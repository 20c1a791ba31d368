* inputs: voltage of each input with iforce forced into it and VOUT held at its clamped value

* (5.0 V - 3.3 V) / 200 ohm, the current that the full source drives into an input held at 3.3 V
.param iforce = 8.5e-3

* The bodies of the rppd segments reach only capacitors in an extraction, so every node gets
* 1 Tohm to ground to keep the operating point from going singular.
.options rshunt = 1e12

* force 0 finds the clamp, 1 forces RFP and 2 forces RFN
.param force = 0
.param vclamp = 0

* An alterparam cannot remove a source, so each input and VOUT are tied through a resistor
* that is closed at 1 mohm or opened at 1 Tohm. Either leaves an error below 10 uV.
.param tie_closed = 1e-3
.param tie_open = 1e12

* VOUT, forced with iclamp and then held at the clamp
Iclamp 0 VOUT {force == 0 ? iclamp : 0}
Vhold vout_hold 0 {vclamp}
Rhold vout_hold VOUT {force == 0 ? tie_open : tie_closed}

* inputs, each tied to VSS unless forced
Rtie_p RFP 0 {force == 1 ? tie_open : tie_closed}
Rtie_n RFN 0 {force == 2 ? tie_open : tie_closed}
Iforce_p 0 RFP {force == 1 ? iforce : 0}
Iforce_n 0 RFN {force == 2 ? iforce : 0}

Xdut RFP RFN VOUT 0 rectifier_implant_6m78

.control
set num_threads=1

* A failed operating point leaves the vector as it was, so each starts below any value it can take.
op
let vout_at_clamp = -1e30
let vout_at_clamp = v(vout)
if vout_at_clamp < -1e29
  echo "Error: inputs: no operating point at iclamp"
  quit 1
end
set clamp_output = "$&vout_at_clamp"

* RFP forced
alterparam vclamp = $clamp_output
alterparam force = 1
reset
op
let input_p = -1e30
let input_p = v(rfp)
if input_p < -1e29
  echo "Error: inputs: no operating point with RFP forced"
  quit 1
end
set forced_p = "$&input_p"

* RFN forced
alterparam force = 2
reset
op
let input_n = -1e30
let input_n = v(rfn)
if input_n < -1e29
  echo "Error: inputs: no operating point with RFN forced"
  quit 1
end

let input_max = input_n
if $forced_p > input_n
  let input_max = $forced_p
end
echo "vin_max_v = $&input_max"
echo "vin_clamp_v = $clamp_output"
.endc

.end
