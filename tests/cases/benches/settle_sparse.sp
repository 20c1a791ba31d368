* settle_sparse: the settle bench on the Sparse solver

.include benches/settle.sp

.options sparse

.end
