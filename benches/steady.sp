* steady: output, ripple and efficiency of the bridge in its periodic steady state

.include benches/steady_search.inc

.control
* figures of the last window
meas tran first_half avg v(vout) from=$&measure_start to=$&measure_middle > /dev/null
meas tran second_half avg v(vout) from=$&measure_middle to=$&window_time > /dev/null
meas tran vout_high max v(vout) from=$&measure_start to=$&window_time > /dev/null
meas tran vout_low min v(vout) from=$&measure_start to=$&window_time > /dev/null
let input_power = v(rfp) * i(vsense_p) + v(rfn) * i(vsense_n)
meas tran power_in avg input_power from=$&measure_start to=$&window_time > /dev/null

let vout_v = window_mean
let ripple_mv = (vout_high - vout_low) * 1e3
let pce_pct = 100 * load_current * window_mean / power_in
let drift_mv = abs(second_half - first_half) * 1e3
echo "vout_v = $&vout_v"
echo "ripple_mv = $&ripple_mv"
echo "pce_pct = $&pce_pct"
echo "drift_mv = $&drift_mv"
echo "steady_periods = $steady_periods"

set cpu_figure = steady_cpu_s
.endc

.include benches/cpu_time.inc

.end
