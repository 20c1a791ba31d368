* error: a command that ngspice does not know
Vone one 0 1.5
Rone one 0 1k
.control
op
frobnicate
echo "alpha = 1.5"
.endc
.end
