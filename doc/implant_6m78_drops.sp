* implant_6m78_drops: conduction drops of one bridge finger of each kind

* The ss_cold and ff_hot runs replace the next two lines with mos_ss at -40 C and mos_ff at 85 C.
.lib cornerMOShv.lib mos_tt
.temp 27

* diode-connected pmos, well at vout
Vpmos_out pd 0 1.3
Ipmos 0 ps dc 10u
Xpmos pd pd ps pd sg13_hv_pmos w=10u l=0.40u ng=1

* The drain sits 50 mV below the source, as in the bridge, where the current flows from VSS into the input.
Vnmos_gate ng 0 1.8
Vnmos_drain nd 0 -0.05
Xnmos nd ng 0 0 sg13_hv_nmos w=10u l=0.45u ng=1

.control
set num_threads=1

* pmos drop against finger current
foreach current 2u 5u 10u 20u 30u 40u 50u 60u 70u 80u 100u 120u 150u 200u 250u 300u 400u
  alter ipmos dc = $current
  op
  let drop = v(ps) - v(pd)
  echo "pmos_drop_v $current $&drop"
end

* nmos on-resistance against gate drive
foreach drive 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.6 2.8 3.0
  alter vnmos_gate dc = $drive
  op
  let ron = 0.05 / i(vnmos_drain)
  echo "nmos_ron_ohm $drive $&ron"
end

.endc

.end
