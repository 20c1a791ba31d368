package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine leaf_table.tcl]
source [file join $root engine magic.tcl]
source [file join $root checks guard_ring.tcl]
set table [leaf_table::load [file join $root layout leaf leaves.tcl]]
set work [file join $root build tests leaf_cells]
file delete -force $work

# extracted finger against the table
foreach name {nmos_finger pmos_finger} {
    test leaf_cells-$name {Magic extracts one device of the table's model, width and length} -body {
        set devices [magic::devices $name [file join $work $name]]
        if {[llength $devices] != 1} {
            error "[llength $devices] devices extracted"
        }
        lassign [lindex $devices 0] model w l
        dict with table $name {
            list [expr {$model eq $device}] [expr {abs($w - $width) < 1e-6}] [expr {abs($l - $length) < 1e-6}]
        }
    } -result {1 1 1}
}

# rings from the segments
foreach {cell count} {test_nmos_finger 11 test_pmos_finger 11} {
    test leaf_cells-ring-$cell {the ring built from the segments is closed around the finger} -body {
        guard_ring::check [magic::flatten [file join $root layout test $cell.mag] [file join $work $cell]]
    } -result $count
}

test leaf_cells-ring-gap {a ring short of one straight piece is open} -body {
    set flat [magic::flatten [file join $root tests cases guard_ring ring_gap.mag] [file join $work gap]]
    guard_ring::check $flat
} -returnCodes error -match glob -result {*NMOS diffusion at*has no closed p+ ring*}

test leaf_cells-ring-type {an NMOS inside an n+ ring has no ring of its own type} -body {
    set flat [magic::flatten [file join $root tests cases guard_ring nmos_in_ntap_ring.mag] [file join $work type]]
    guard_ring::check $flat
} -returnCodes error -match glob -result {*has no closed p+ ring*}

# bench width
test leaf_cells-bench-width {the finger bench divides by the table's finger width} -body {
    set channel [open [file join $root benches finger.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param wfinger = ([0-9.]+)$} $text -> wfinger]} {
        error "no wfinger in benches/finger.sp"
    }
    lmap name {nmos_finger pmos_finger} {
        expr {abs([dict get $table $name width] - $wfinger) < 1e-9}
    }
} -result {1 1}

cleanupTests
