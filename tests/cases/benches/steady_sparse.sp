* steady_sparse: the steady bench on the Sparse solver

.include benches/steady.sp

.options sparse

.end
