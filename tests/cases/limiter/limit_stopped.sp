* limit_stopped: the limit bench with every transient stopped at 0.3 us

.control
stop when time > 3e-7
.endc

.include benches/limit.sp

.end
