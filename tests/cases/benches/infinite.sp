* infinite: a figure that overflows
Vone one 0 1.5
Rone one 0 1k
.control
op
let alpha = v(one)
let beta = v(one) * 1e308 * 1e308
echo "alpha = $&alpha"
echo "beta = $&beta"
.endc
.end
