* nmos_switch: cross-coupled NMOS finger, source and bulk at VSS

.param w = 10u
.param l = 0.45u

Vgate gate 0 0
Vdrain drain 0 0
XM drain gate 0 0 sg13_hv_nmos w={w} l={l} ng=1

* The drain goes 1 V below VSS, where the conducting switch carries current from VSS into its
* input and the drain junction to the substrate conducts.
.csparam vds_start = -1.0
.csparam vds_stop = 4.5
.csparam vds_step = 0.01
.csparam vgs_start = 0
.csparam vgs_stop = 4.5
.csparam vgs_step = 0.025

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drain current, vds inner
dc Vdrain $&vds_start $&vds_stop $&vds_step Vgate $&vgs_start $&vgs_stop $&vgs_step
let id_a = -i(vdrain)
wrdata sweep.dat id_a
echo "inner_start = $&vds_start"
echo "inner_stop = $&vds_stop"
echo "inner_step = $&vds_step"
echo "outer_start = $&vgs_start"
echo "outer_stop = $&vgs_stop"
echo "outer_step = $&vgs_step"

* gate capacitance at vgs 3.0 V and the drain junction at 0 V
alter vgate dc = 3.0
alter vdrain dc = 0
op
let cgg = @n.xm.nsg13_hv_nmos[cgg]
let cjd = @n.xm.nsg13_hv_nmos[cjd]
echo "cgg_f = $&cgg"
echo "cjd_0v_f = $&cjd"

* drain junction reverse biased by 3.0 V, gate off
alter vgate dc = 0
alter vdrain dc = 3.0
op
let cjd = @n.xm.nsg13_hv_nmos[cjd]
echo "cjd_3v_f = $&cjd"
.endc

.end
