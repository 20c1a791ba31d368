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
foreach {cell count} {test_nmos_finger {NMOS 1 PMOS 0} test_pmos_finger {NMOS 0 PMOS 1} test_limiter {NMOS 2 PMOS 41}} {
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

# limiter leaves against the devices of the limiter
proc same_devices {extracted expected} {
    if {[llength $extracted] != [llength $expected]} {
        return $extracted
    }
    foreach a $extracted b $expected {
        if {[lindex $a 0] ne [lindex $b 0] || abs([lindex $a 1] - [lindex $b 1]) > 1e-6
                || abs([lindex $a 2] - [lindex $b 2]) > 1e-6} {
            return $extracted
        }
    }
    return match
}

test leaf_cells-limiter-table {the limiter leaves hold the limiter's devices} -body {
    list [dict with table limiter_stack { list $device $width $length }] \
        [dict with table limiter_sense { list $device $mirrorWidth $mirrorLength $width $length }] \
        [dict with table limiter_resistor { list $device $width $length $bends }]
} -result {{sg13_hv_pmos 0.5 10.0} {sg13_hv_nmos 0.5 4.0 4.0 1.0} {rppd 0.5 25.0 0}}

test leaf_cells-limiter_stack {Magic extracts the stack leaf as one device of the table's model and size} -body {
    set devices [magic::devices limiter_stack [file join $work limiter_stack]]
    dict with table limiter_stack {
        same_devices $devices [list [list $device $width $length]]
    }
} -result match

test leaf_cells-limiter_sense {Magic extracts the mirror and the sense NMOS of the table} -body {
    set devices [lsort -real -index 1 [magic::devices limiter_sense [file join $work limiter_sense]]]
    dict with table limiter_sense {
        same_devices $devices [list [list $device $mirrorWidth $mirrorLength] [list $device $width $length]]
    }
} -result match

# Each limiter leaf holds a closed ring of the tap type of its devices.
foreach {name tap} {limiter_stack n limiter_sense p} {
    test leaf_cells-ring-$name "the $tap+ ring of $name encloses its devices" -body {
        set flooded [guard_ring::flood [guard_ring::layers [file join $root layout leaf $name.mag]]]
        lassign [dict get $flooded $tap] targets open
        list [expr {[llength $targets] > 0}] $open
    } -result {1 {}}
}

# The resistor leaf's GDS read back by Magic, which takes poly for rppd only under EXTBlock,
# and the same leaf without its EXTBlock hint, which reads back as plain poly.
proc resistor_readback {name text} {
    global root work
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $folder limiter_resistor.mag] w]
    puts -nonewline $channel $text
    close $channel
    magic::run [file join $folder write] [join [list \
        "load [file join $folder limiter_resistor]" "gds write [file join $folder resistor.gds]"] \n]
    set out [file join $folder read resistor.spice]
    magic::run [file join $folder read] [join [list \
        "gds read [file join $folder resistor.gds]" "load limiter_resistor" "select top cell" \
        "extract path [file join $folder read]" "extract all" "ext2spice lvs" \
        "ext2spice -p [file join $folder read] -o $out"] \n]
    set channel [open $out]
    set devices [regexp -all -inline -line {^X\S+ .*$} [read $channel]]
    close $channel
    return [lmap line $devices {
        set model ""
        set size {}
        foreach token [lrange $line 1 end] {
            if {[regexp {^([wl])=([0-9.]+)u$} $token -> key value]} {
                dict set size $key $value
            } elseif {![string match *=* $token]} {
                set model $token
            }
        }
        list $model [dict get $size w] [dict get $size l]
    }]
}

set channel [open [file join $root layout leaf limiter_resistor.mag]]
set resistor_text [read $channel]
close $channel

test leaf_cells-limiter_resistor {the resistor leaf's GDS reads back as one rppd of the table's size} -body {
    dict with table limiter_resistor {
        same_devices [resistor_readback resistor $resistor_text] [list [list $device $width $length]]
    }
} -result match

test leaf_cells-limiter_resistor-no-extblock {without its EXTBlock the segment reads back as no resistor} -body {
    set text [regsub {<< properties >>\nstring MASKHINTS_EXTBLOCK [^\n]*\n} $resistor_text {}]
    if {$text eq $resistor_text} {
        error "limiter_resistor.mag holds no EXTBlock hint"
    }
    resistor_readback no_extblock $text
} -result {}

# leaf table fields of the limiter kinds
foreach {number file pattern} {
    1 stack_no_ring.tcl  {*limiter_stack: field ring is missing*}
    2 resistor_bends.tcl {*limiter_resistor: field bends: expected a whole number, got '-1'*}
    3 sense_device.tcl   {*limiter_sense: field device: 'rppd' is not one of sg13_hv_nmos*}
} {
    test leaf_cells-limiter-refuse-$number "the leaf table refuses $file" -body {
        leaf_table::load [file join $root tests cases leaf_table $file]
    } -returnCodes error -match glob -result $pattern
}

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
