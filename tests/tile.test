package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine magic.tcl]
set cases [file join $root tests cases sizes]
set work [file join $root build tests tile]
file delete -force $work

# the tiler in Magic on one size table; returns the exit status and Magic's output
proc tile {name} {
    global root cases work
    set folder [file join $work $name]
    file mkdir $folder
    set status [catch {
        exec env SIZES=[file join $cases $name.tcl] GDS=[file join $folder $name.gds] \
            MAG=[file join $folder mag] magic -dnull -noconsole -rcfile [magic::rcfile] \
            [file join $root layout tile.tcl] </dev/null 2>@1
    } output]
    return [list $status $output]
}

test tile-1.1 {a small bridge is tiled and written} -body {
    lassign [tile small] status output
    list $status [file size [file join $work small small.gds]] [regexp {tile: rectifier_case ->} $output]
} -match glob -result {0 [1-9]* 1}

# every finger extracted with the table's model and size on its nets, and the four pins
test tile-1.2 {Magic extracts every finger of the small bridge on its nets} -body {
    set folder [file join $work small extract]
    set out [file join $folder small.spice]
    magic::run $folder [join [list \
        "addpath [file join $root layout leaf]" "addpath [file join $work small mag]" \
        "load rectifier_case" "select top cell" "extract path $folder" "extract all" \
        "ext2spice lvs" "ext2spice hierarchy off" "ext2spice subcircuit top on" \
        "ext2spice -p $folder -o $out"] \n]
    set channel [open $out]
    set text [read $channel]
    close $channel
    set count {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_hv_\w+) .*w=([0-9.]+)u l=([0-9.]+)u} $line \
                -> drain gate source bulk model w l]} {
            dict incr count [list $model $w $l [lsort [list $drain $source]] $gate $bulk]
        }
    }
    regexp -line {^\.subckt rectifier_case (.*)$} $text -> ports
    list [lsort -stride 2 $count] [lsort $ports]
} -result {{{sg13_hv_nmos 10 0.45 {RFN VSS} RFP VSS} 6 {sg13_hv_nmos 10 0.45 {RFP VSS} RFN VSS} 6 {sg13_hv_pmos 10 0.4 {RFN VOUT} VOUT VOUT} 8 {sg13_hv_pmos 10 0.4 {RFP VOUT} VOUT VOUT} 8} {RFN RFP VOUT VSS}}

# tables that the tiler must refuse, each with the field named
foreach {number name pattern} {
    2.1 good       {*tile: floorplan: transistor pmos_diode: field length 0.50 differs from leaf pmos_finger (0.40)*}
    2.2 wide_feed  {*tile: floorplan: transistor nmos_switch: field feed: two feeds of 2.5 um do not fit a row of 4.98 um*}
    2.3 unknown_leaf {*tile: floorplan: transistor nmos_switch: leaf nmos_finger_wide is not in the leaf table*}
    2.4 missing    {*size table: cannot read*missing.tcl*}
} {
    test tile-$number "the tiler refuses $name.tcl and writes no GDS" -body {
        lassign [tile $name] status output
        list $status [file exists [file join $work $name $name.gds]] $output
    } -match glob -result [list 1 0 $pattern]
}

# the test limiter: the tiler on one limiter of the DC form, and the committed cell
proc tile_limiter {name limiter} {
    global root work
    set folder [file join $work $name]
    file mkdir $folder
    set status [catch {
        exec env LIMITER=$limiter PREFIX=ldc_ CELL=test_limiter GDS=[file join $folder test_limiter.gds] \
            MAG=[file join $folder mag] magic -dnull -noconsole -rcfile [magic::rcfile] \
            [file join $root layout tile.tcl] </dev/null 2>@1
    } output]
    return [list $status $output]
}

# a .mag file without its timestamps, check paint and the folders of its leaves
proc mag_body {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set skip 0
    foreach line $lines {
        if {[string match "<< checkpaint >>" $line]} {
            set skip 1
            continue
        }
        if {$skip && [string match "<< *" $line]} {
            set skip 0
        }
        if {$skip || [string match "timestamp *" $line]} continue
        if {[regexp {^use (\S+) +(\S+)} $line -> leaf instance]} {
            set line "use $leaf $instance"
        }
        lappend kept $line
    }
    return [join $kept \n]
}

test tile-3.1 {the tiler draws the committed test limiter} -body {
    lassign [tile_limiter limiter {stack 1 segments 8 shunt 40}] status output
    list $status [regexp {tile: test_limiter ->} $output] \
        [expr {[mag_body [file join $work limiter mag test_limiter.mag]] eq [mag_body [file join $root layout test test_limiter.mag]]}]
} -result {0 1 1}

# every device of the committed test limiter on its nets, with its model and size
test tile-3.2 {Magic extracts every device of the test limiter on its nets} -body {
    set folder [file join $work limiter extract]
    set out [file join $folder test_limiter.spice]
    magic::run $folder [join [list \
        "addpath [file join $root layout leaf]" "load [file join $root layout test test_limiter]" "select top cell" \
        "extract path $folder" "extract all" "ext2spice lvs" "ext2spice hierarchy off" "ext2spice subcircuit top on" \
        "ext2spice -p $folder -o $out"] \n]
    set channel [open $out]
    set text [read $channel]
    close $channel
    set count {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_hv_\w+) .*w=([0-9.]+)u l=([0-9.]+)u} $line \
                -> drain gate source bulk model w l]} {
            dict incr count [list $model $w $l [lsort [list $drain $source]] $gate $bulk]
        } elseif {[regexp {^X\S+ (\S+) (\S+) (\S+) rppd .*l=([0-9.]+)u w=([0-9.]+)u} $line -> a b bulk l w]} {
            dict incr count [list rppd $w $l $bulk]
        }
    }
    regexp -line {^\.subckt test_limiter (.*)$} $text -> ports
    list [lsort -stride 2 $count] [lsort $ports]
} -result {{{rppd 0.5 25 VSS} 8 {sg13_hv_nmos 0.5 4 {VSS ldc_gate} ldc_gate VSS} 1 {sg13_hv_nmos 4 1 {VSS ldc_shunt} ldc_gate VSS} 1 {sg13_hv_pmos 0.5 10 {HIGH ldc_gate} ldc_gate HIGH} 1 {sg13_hv_pmos 10 0.4 {HIGH VSS} ldc_shunt HIGH} 40} {HIGH VSS}}

test tile-3.3 {the tiler refuses a limiter whose shunt rows leave no room for the feeds} -body {
    lassign [tile_limiter narrow {stack 1 segments 8 shunt 1}] status output
    list $status [file exists [file join $work narrow test_limiter.gds]] $output
} -match glob -result {1 0 {*tile: floorplan: limiter dc: a row of 1 shunt fingers leaves no room for its feeds*}}

cleanupTests
