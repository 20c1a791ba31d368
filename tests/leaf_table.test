package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine leaf_table.tcl]
set cases [file join $root tests cases leaf_table]

test leaf_table-1.1 {the committed table loads with every leaf} -body {
    lsort [dict keys [leaf_table::load [file join $root layout leaf leaves.tcl]]]
} -result {limiter_resistor limiter_sense limiter_stack nmos_finger ntap_ring_corner ntap_ring_straight pmos_finger ptap_ring_corner ptap_ring_straight}

test leaf_table-1.2 {finger sizes of the committed table} -body {
    set table [leaf_table::load [file join $root layout leaf leaves.tcl]]
    lmap name {nmos_finger pmos_finger} {
        dict with table $name { list $device $width $length $pitch }
    }
} -result {{sg13_hv_nmos 10.0 0.45 0.83} {sg13_hv_pmos 10.0 0.40 0.78}}

# each broken table must be refused with the field named
foreach {number file pattern} {
    2.1 missing_length.tcl {*nmos_finger: field length is missing*}
    2.2 bad_width.tcl      {*field width: expected a positive number, got 'ten'*}
    2.3 negative_pitch.tcl {*field pitch: expected a positive number, got '-0.83'*}
    2.4 wrong_pitch.tcl    {*field pitch: 0.84 is not the source to drain distance*}
    2.5 unknown_device.tcl {*field device: 'nokit_nmos' is not one of*}
    2.6 bad_point.tcl      {*field drain: expected two numbers*}
    2.7 unknown_field.tcl  {*field colour is not a field of a finger*}
    2.8 bad_bbox.tcl       {*field bbox:*is not lower left then upper right*}
    2.9 unbalanced.tcl     {*leaf table:*unbalanced.tcl*}
    2.10 empty.tcl         {*holds no leaf*}
    2.11 no_layout.tcl     {*nmos_finger: no layout nmos_finger.mag*}
    2.12 missing.tcl       {*cannot read*missing.tcl*}
} {
    test leaf_table-$number "refuses $file" -body {
        leaf_table::load [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
