* limiter_cell: DC knee and clamp of the limiter test cell

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../layout/test/test_limiter.spice

* HIGH swept against VSS
Vhigh high 0 0
Xlimiter high 0 test_limiter

.control
set num_threads=1

* Swept down from 3.3 V, where every device conducts, since at -40 C the operating point at
* 0 V leaves the gate node floating and gmin stepping fails.
dc vhigh 3.3 1.0 -1m
let ihigh = -i(vhigh)

* the knee at 100 uA and the clamp at 2.8 mA
meas dc vknee_v when ihigh=100u
meas dc vclamp_v when ihigh=2.8m
.endc

.end
