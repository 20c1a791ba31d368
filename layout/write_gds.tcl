set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(CELL)
set gds [file normalize $env(GDS)]

# random seed pinned so that the GDS is the same on every build
random seed 1

addpath [file join $root layout leaf]
if {[catch {load [file join $root layout test $cell]} message]} {
    puts stderr "write_gds: cannot load $cell: $message"
    exit 1
}
if {[cellname list exists $cell] == 0} {
    puts stderr "write_gds: no cell $cell"
    exit 1
}

file mkdir [file dirname $gds]
if {[catch {gds write $gds} message] || ![file exists $gds]} {
    puts stderr "write_gds: cannot write $gds: $message"
    exit 1
}
puts "write_gds: $cell -> $gds"
quit -noprompt
