* not_a_number: a figure that is the difference of two overflows
Vone one 0 1.5
Rone one 0 1k
.control
op
let alpha = v(one)
let large = v(one) * 1e308 * 1e308
let beta = large - large
echo "alpha = $&alpha"
echo "beta = $&beta"
.endc
.end
