* pmos_stack: PMOS finger, diode-connected, well at its source, as the limiter's shunt finger

.param w = 10u
.param l = 0.40u

Vsource source 0 0
XM 0 0 source source sg13_hv_pmos w={w} l={l} ng=1

.include pmos_stack_sweep.inc

.end
