* exit: ngspice ends with a non-zero status after printing a figure
Vone one 0 1.5
Rone one 0 1k
.control
op
echo "alpha = 1.5"
quit 3
.endc
.end
