* capacitances of a second device with its well at its source
Vcap_source cs 0 3.0
Vcap_gate cg 0 0
Vcap_drain cd 0 3.0
XC cd cg cs cs sg13_hv_pmos w={w} l={l} ng=1

* from reverse conduction at 4.5 V to forward conduction at 4.5 V, which the limiter's
* stack and shunt reach
.csparam vsd_start = -4.5
.csparam vsd_stop = 4.5
.csparam vsd_step = 0.005

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* current from the input into the source
dc Vsource $&vsd_start $&vsd_stop $&vsd_step
let id_a = -i(vsource)
wrdata sweep.dat id_a
echo "inner_start = $&vsd_start"
echo "inner_stop = $&vsd_stop"
echo "inner_step = $&vsd_step"

* gate capacitance at vsg 3.0 V and the drain junction at 0 V
op
let cgg = @n.xc.nsg13_hv_pmos[cgg]
let cjd = @n.xc.nsg13_hv_pmos[cjd]
echo "cgg_f = $&cgg"
echo "cjd_0v_f = $&cjd"

* drain junction reverse biased by 3.0 V, gate off
alter vcap_gate dc = 3.0
alter vcap_drain dc = 0
op
let cjd = @n.xc.nsg13_hv_pmos[cjd]
echo "cjd_3v_f = $&cjd"
.endc

