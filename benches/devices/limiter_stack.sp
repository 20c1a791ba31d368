* limiter_stack: limiter stack PMOS, diode-connected, well at its source

.param w = 0.5u
.param l = 10u

Vsource source 0 0
XM 0 0 source source sg13_hv_pmos w={w} l={l} ng=1

.include pmos_stack_sweep.inc

.end
