* limit: highest output and device stress of the limited rectifier in its periodic steady state

.include benches/steady_search.inc

* The DC limiter holds VOUT near 2.0 to 2.6 V, so both fixed starts lie in that range.
.param start_low = 2.2
.param start_high = 2.6

.control
* The measures read zero over an empty or unsimulated stretch instead of failing, so the window
* must hold whole periods and the last run must have reached its end.
if $&measure_start >= $&window_time
  echo "Error: limit: a window of $&window_length periods holds no whole period to measure"
  quit 1
end
let last_time = -1
let last_time = time[length(time) - 1]
if last_time < $&window_time - $&max_step
  echo "Error: limit: the last window stopped at $&last_time s, short of its end"
  quit 1
end

* A failed measure leaves its vector as it was, so each starts below any value it can take.
let vout_high = -1e30
let first_half = -1e30
let second_half = -1e30
meas tran vout_high max v(vout) from=$&measure_start to=$&window_time > /dev/null
meas tran first_half avg v(vout) from=$&measure_start to=$&measure_middle > /dev/null
meas tran second_half avg v(vout) from=$&measure_middle to=$&window_time > /dev/null
if vout_high < -1e29 or first_half < -1e29 or second_half < -1e29
  echo "Error: limit: a measure of VOUT failed"
  quit 1
end

* terminal pairs of the bridge and of each limiter, HIGH to GATE bounding every stack device
set bridge_pairs = ( v(vout)-v(rfp) v(vout)-v(rfn) v(rfp) v(rfn) v(rfp)-v(rfn) )
set dc_pairs = ( v(vout)-v(xdut.ldc_gate) v(xdut.ldc_gate) v(xdut.ldc_shunt) v(xdut.ldc_gate)-v(xdut.ldc_shunt) v(vout)-v(xdut.ldc_shunt) v(vout) )
set rfp_pairs = ( v(rfp)-v(xdut.lrfp_gate) v(xdut.lrfp_gate) v(xdut.lrfp_shunt) v(xdut.lrfp_gate)-v(xdut.lrfp_shunt) v(rfp)-v(xdut.lrfp_shunt) v(rfp) )
set rfn_pairs = ( v(rfn)-v(xdut.lrfn_gate) v(xdut.lrfn_gate) v(xdut.lrfn_shunt) v(xdut.lrfn_gate)-v(xdut.lrfn_shunt) v(rfn)-v(xdut.lrfn_shunt) v(rfn) )

* largest pair difference over the same periods
* A net that is missing leaves the let undone without an error, so the vector is removed first
* and the measure of the pair then fails.
let stress_max = -1
foreach pair $bridge_pairs $dc_pairs $rfp_pairs $rfn_pairs
  unlet pair_stress
  let pair_stress = abs($pair)
  let pair_max = -1
  meas tran pair_max max pair_stress from=$&measure_start to=$&window_time > /dev/null
  if pair_max < 0
    echo "Error: limit: the stress measure of $pair failed"
    quit 1
  end
  if pair_max > stress_max
    let stress_max = pair_max
  end
end

let drift = abs(second_half - first_half) * 1e3
echo "vout_max_v = $&vout_high"
echo "vstress_max_v = $&stress_max"
echo "limit_drift_mv = $&drift"
echo "limit_periods = $steady_periods"

set cpu_figure = limit_cpu_s
.endc

.include benches/cpu_time.inc

.end
