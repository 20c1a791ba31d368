* rest: the bridge run from rest to its steady state in one long transient

.include benches/steady_search.inc

.param search = 0
.param start_low = 0
.param window_periods = 700
.csparam last_start = {(window_periods - 8) / fcarrier}

.control
let input_power = v(rfp) * i(vsense_p) + v(rfn) * i(vsense_n)
meas tran rest_mean avg v(vout) from=$&last_start to=$&window_time > /dev/null
meas tran rest_power avg input_power from=$&last_start to=$&window_time > /dev/null
let pce = 100 * load_current * rest_mean / rest_power
echo "rest_vout_v = $&rest_mean"
echo "rest_pce_pct = $&pce"
.endc

.end
