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

# Three fingers at the table's pitch, the middle one mirrored about the shared drain column.
# Magic's DRC must find nothing but the latch-up rule of a lone NMOS, which its ring clears.
# A .mag unit is 0.01 um, so the factor 200 puts the mirrored finger's origin at twice the
# drain column and the third finger two pitches along.
proc finger_row {name table folder} {
    set pitch [dict get $table $name pitch]
    set drain [lindex [dict get $table $name drain] 0]
    set lines [list magic "tech ihp-sg13g2" "timestamp 1798000000"]
    foreach i {0 1 2} transform [list \
            "1 0 0 0 1 0" \
            "-1 0 [expr {round(200 * $drain)}] 0 1 0" \
            "1 0 [expr {round(200 * $pitch)}] 0 1 0"] {
        lappend lines "use $name finger_$i" "timestamp 1798000000" "transform $transform" "box 0 0 1 1"
    }
    lappend lines "<< end >>"
    file mkdir $folder
    set channel [open [file join $folder ${name}_row.mag] w]
    puts $channel [join $lines \n]
    close $channel
    return [file join $folder ${name}_row]
}

foreach {name expected} {nmos_finger LU.b pmos_finger {}} {
    test leaf_cells-row-$name {three fingers abut at the table's pitch} -body {
        set folder [file join $work row_$name]
        set row [finger_row $name $table $folder]
        set log [magic::run $folder [join [list \
            "addpath [file join $root layout leaf]" "load $row" "select top cell" "expand" \
            "drc style drc(full)" "drc check" "drc catchup" \
            {foreach {why boxes} [drc listall why] { puts "drc: $why" }} \
            "extract path $folder" "extract all" "ext2spice lvs" "ext2spice hierarchy off" \
            "ext2spice -p $folder -o [file join $folder row.spice]"] \n]]
        set rules {}
        foreach line [split $log \n] {
            if {[regexp {^drc: .*\((\S+)\)\s*$} $line -> rule]} {
                lappend rules $rule
            } elseif {[string match "drc: *" $line]} {
                lappend rules $line
            }
        }
        set channel [open [file join $folder row.spice]]
        set devices [regexp -all -line {^X\S+ .* sg13_hv_\w+ } [read $channel]]
        close $channel
        list $rules $devices
    } -result [list $expected 3]
}

# rings from the segments
foreach {cell count} {test_nmos_finger {NMOS 1 PMOS 0} test_pmos_finger {NMOS 0 PMOS 1}} {
    test leaf_cells-ring-$cell {the ring built from the segments is closed around the finger} -body {
        guard_ring::verify [magic::flatten [file join $root layout test $cell.mag] [file join $work $cell]] \
            [file join $root layout test $cell.spice]
    } -result $count
}

test leaf_cells-ring-gap {a ring short of one straight piece is open} -body {
    set flat [magic::flatten [file join $root tests cases guard_ring ring_gap.mag] [file join $work gap]]
    guard_ring::verify $flat [file join $root layout test test_nmos_finger.spice]
} -returnCodes error -match glob -result {*NMOS diffusion at*has no closed p+ ring*}

test leaf_cells-ring-type {an NMOS inside an n+ ring has no ring of its own type} -body {
    set flat [magic::flatten [file join $root tests cases guard_ring nmos_in_ntap_ring.mag] [file join $work type]]
    guard_ring::verify $flat [file join $root layout test test_nmos_finger.spice]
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
