set cell $env(CELL)
gds read [file normalize $env(GDS)]
load $cell
select top cell
lassign [box values] left bottom
findlabel VSS
lassign [box values] pinLeft pinBottom pinRight pinTop

# The ground pin sits at the middle of the ground bus, so everything of the bus below the pin's
# centre and left of the pin is half its width.
set middle [expr {($pinBottom + $pinTop) / 2}]
box values $left $bottom [expr {$pinLeft - 2.0}] $middle
foreach layer {metal3 via3 metal4 via4 metal5} {
    erase $layer
}
gds write [file normalize $env(OUT)]
quit -noprompt
