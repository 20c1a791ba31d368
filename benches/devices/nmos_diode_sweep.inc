* capacitances of a second device, source and bulk at VSS
Vcap_gate cg 0 3.0
Vcap_drain cd 0 0
XC cd cg 0 0 sg13_hv_nmos w={w} l={l} ng=1

* from the drain junction forward at -1.0 V to 4.5 V
.csparam vgs_start = -1.0
.csparam vgs_stop = 4.5
.csparam vgs_step = 0.005

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* current into the drain, which is the gate
dc Vdrain $&vgs_start $&vgs_stop $&vgs_step
let id_a = -i(vdrain)
wrdata sweep.dat id_a
echo "inner_start = $&vgs_start"
echo "inner_stop = $&vgs_stop"
echo "inner_step = $&vgs_step"

* gate capacitance at vgs 3.0 V and the drain junction at 0 V
op
let cgg = @n.xc.nsg13_hv_nmos[cgg]
let cjd = @n.xc.nsg13_hv_nmos[cjd]
echo "cgg_f = $&cgg"
echo "cjd_0v_f = $&cjd"

* drain junction reverse biased by 3.0 V, gate off
alter vcap_gate dc = 0
alter vcap_drain dc = 3.0
op
let cjd = @n.xc.nsg13_hv_nmos[cjd]
echo "cjd_3v_f = $&cjd"
.endc
