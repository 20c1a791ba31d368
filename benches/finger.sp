* finger: on-resistance of the hv leaf fingers

.lib cornerMOShv.lib mos_tt
.include ../layout/test/test_nmos_finger.spice
.include ../layout/test/test_pmos_finger.spice

.param vdd = 3.0
.param vds = 0.1
.param wfinger = 10
.csparam vds = {vds}
.csparam wfinger = {wfinger}

* nmos at vgs = vdd
Vnmos_gate ng 0 {vdd}
Vnmos_drain nd 0 {vds}
Xnmos nd ng 0 0 test_nmos_finger

* pmos at vsg = vdd, well at the source
Vpmos_source ps 0 {vdd}
Vpmos_drain pd 0 {vdd - vds}
Xpmos pd 0 ps ps test_pmos_finger

.control
set num_threads=1
op

* drain currents, positive when on
let nmos_id = -i(vnmos_drain)
let pmos_id = i(vpmos_drain)

* Print a figure only above 1 uA, since an open gate still passes some nA.
if nmos_id > 1u
  let nmos_ron = vds / nmos_id * wfinger
  echo "nmos_ron_ohm_um = $&nmos_ron"
else
  echo "finger nmos drain current $&nmos_id A, no figure"
end
if pmos_id > 1u
  let pmos_ron = vds / pmos_id * wfinger
  echo "pmos_ron_ohm_um = $&pmos_ron"
else
  echo "finger pmos drain current $&pmos_id A, no figure"
end

.endc

.end
