* search settings
.param start_low = 1.0
.param start_high = 2.0
.param search = 1
.param search_steps = 8
.param search_tolerance = 20e-6
.param window_periods = 8
.param points_per_period = 100
.param solver_reltol = 1e-3
.param vstart = {start_low}

.options reltol = {solver_reltol}

* The bodies of the rppd segments reach only capacitors in an extraction, so their nodes would
* leave the operating point singular. Every node gets 1 Tohm to ground, which draws under 20 nA
* over the whole extracted netlist.
.options rshunt = 1e12

* KLU nearly halves the CPU time on the extracted bridge, and the kit leaves it off. A deck that
* needs Sparse puts .options sparse after this file, since the last solver option wins.
.options klu

* values the control section reads
.csparam carrier_period = {1 / fcarrier}
.csparam window_time = {window_periods / fcarrier}
.csparam measure_start = {(window_periods - 2 * floor((window_periods - 1) / 2)) / fcarrier}
.csparam measure_middle = {(window_periods - floor((window_periods - 1) / 2)) / fcarrier}
.csparam max_step = {1 / (fcarrier * points_per_period)}
.csparam window_length = {window_periods}
.csparam first_start = {start_low}
.csparam second_start = {start_high}
.csparam search_on = {search}
.csparam step_limit = {search_steps}
.csparam tolerance = {search_tolerance}
.csparam load_current = {iload}

* source in two halves around a grounded midpoint
Vsource_p source_p source_mid SIN(0 {vdd / 2} {fcarrier} 0 0 0)
Vsource_n source_mid source_n SIN(0 {vdd / 2} {fcarrier} 0 0 0)
Rmid source_mid 0 1e9
Rsource_p source_p feed_p {rsource / 2}
Rsource_n source_n feed_n {rsource / 2}
Vsense_p feed_p RFP 0
Vsense_n feed_n RFN 0

* block, load and off-chip reservoir
Xdut RFP RFN VOUT 0 rectifier_implant_6m78
Iload VOUT 0 {iload}
Creservoir VOUT 0 {creservoir}

* VOUT starts at vstart after a full operating point. With uic the extracted pieces of VOUT would start at zero.
.ic v(VOUT) = {vstart}

.control
set num_threads=1

* first window
set start_b = "$&first_start"
set windows = 1
tran $&max_step $&window_time 0 $&max_step
let residue = v(vout)[length(time) - 1] - $start_b
set residue_b = "$&residue"

* A window repeats when VOUT ends within search_tolerance of its start. The search values are kept
* in set variables, because each vector belongs to the plot of the run that made it.
if $&search_on > 0 and abs($residue_b) >= $&tolerance
  set start_a = "$start_b"
  set residue_a = "$residue_b"
  set start_b = "$&second_start"
  alterparam vstart = $start_b
  reset
  tran $&max_step $&window_time 0 $&max_step
  let residue = v(vout)[length(time) - 1] - $start_b
  set residue_b = "$&residue"
  let count = $windows + 1
  set windows = "$&count"

  * secant steps
  repeat $&step_limit
    if abs($residue_b) < $&tolerance
      break
    end
    let next = $start_b - ($residue_b) * ($start_b - $start_a) / ($residue_b - $residue_a)
    set start_a = "$start_b"
    set residue_a = "$residue_b"
    set start_b = "$&next"
    alterparam vstart = $start_b
    reset
    tran $&max_step $&window_time 0 $&max_step
    let residue = v(vout)[length(time) - 1] - $start_b
    set residue_b = "$&residue"
    let count = $windows + 1
    set windows = "$&count"
  end
end

* mean output over the last whole periods of the last window
meas tran window_mean avg v(vout) from=$&measure_start to=$&window_time > /dev/null
set steady_vout = "$&window_mean"
let count = $windows * $&window_length
set steady_periods = "$&count"
.endc
