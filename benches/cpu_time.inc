* CPU time of the run, printed under the figure name in cpu_figure

.control
* ngspice keeps no CPU time in a variable, so the ticks of its own process are read from /proc and sourced back.
set dollar = "$"
shell echo '*ng_script' | dd of=cpu_ticks.inc status=none
shell echo set cpu_ticks = {$dollar}(( {$dollar}(xargs -n1 -a /proc/{$dollar}PPID/stat | sed -n 14p) + {$dollar}(xargs -n1 -a /proc/{$dollar}PPID/stat | sed -n 15p) )) | dd of=cpu_ticks.inc oflag=append conv=notrunc status=none
shell echo set cpu_tick_rate = {$dollar}(getconf CLK_TCK) | dd of=cpu_ticks.inc oflag=append conv=notrunc status=none
source cpu_ticks.inc
let cpu_seconds = $cpu_ticks / $cpu_tick_rate
echo "$cpu_figure = $&cpu_seconds"
.endc
