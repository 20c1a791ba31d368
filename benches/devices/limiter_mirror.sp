* limiter_mirror: limiter mirror NMOS, diode-connected, source and bulk at VSS

.param w = 0.5u
.param l = 4u

Vdrain drain 0 0
XM drain drain 0 0 sg13_hv_nmos w={w} l={l} ng=1

.include nmos_diode_sweep.inc

.end
