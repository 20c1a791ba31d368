* figures: two figures from an operating point
Vone one 0 1.5
Rone one 0 1k
.control
op
let alpha = v(one)
echo "alpha = $&alpha"
echo "beta = 2"
.endc
.end
