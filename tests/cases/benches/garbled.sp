* garbled: a figure whose value is no number
Vone one 0 1.5
Rone one 0 1k
.control
op
echo "alpha = 1.5.2"
.endc
.end
