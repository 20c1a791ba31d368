* settle: time from rest to 90 % of the steady output at the same corner

.include benches/steady_search.inc

.param settle_stop = 52e-6
.csparam settle_time = {settle_stop}

.control
* from rest, stopped at the crossing
let target = 0.9 * $steady_vout
set settle_target = "$&target"
alterparam vstart = 0
reset
stop when v(vout) > $settle_target
tran $&max_step $&settle_time 0 $&max_step

* A missing crossing fails this measure, so no t90_us is printed.
let time_us = time * 1e6
meas tran t90_us find time_us when v(vout)=$settle_target cross=1

let count = $steady_periods + time[length(time) - 1] / $&carrier_period
echo "settle_periods = $&count"

set cpu_figure = settle_cpu_s
.endc

.include benches/cpu_time.inc

.end
