* limit_waves: the limit bench, with the node voltages of its last window written to waves.txt

.include benches/limit.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt = 9
wrdata waves.txt v(vout) v(rfp) v(rfn) v(xdut.ldc_gate) v(xdut.ldc_shunt) v(xdut.lrfp_stack1) v(xdut.lrfp_gate) v(xdut.lrfp_shunt) v(xdut.lrfn_stack1) v(xdut.lrfn_gate) v(xdut.lrfn_shunt)
.endc

.end
