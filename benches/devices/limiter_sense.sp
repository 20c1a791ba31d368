* limiter_sense: limiter sense NMOS, diode-connected for its saturated current, source and bulk at VSS

.param w = 4u
.param l = 1u

Vdrain drain 0 0
XM drain drain 0 0 sg13_hv_nmos w={w} l={l} ng=1

.include nmos_diode_sweep.inc

.end
