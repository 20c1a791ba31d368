* pmos_diode: rectifier PMOS finger, gate, drain and well at VOUT, source at the input

.param w = 10u
.param l = 0.40u

Vsource source 0 0
XM 0 0 source 0 sg13_hv_pmos w={w} l={l} ng=1

.include pmos_sweep.inc

.end
