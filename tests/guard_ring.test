package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks guard_ring.tcl]
set cases [file join $root tests cases guard_ring]

# a square ring of width 10 around 0..100, and a device inside it
set ring {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}
set inside {{40 40 60 60}}

test guard_ring-1.1 {a closed ring encloses the device} -body {
    guard_ring::open_targets $ring $inside
} -result {}

test guard_ring-1.2 {a gap of one unit opens the ring} -body {
    guard_ring::open_targets {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 49} {90 50 100 90}} $inside
} -result {{40 40 60 60}}

test guard_ring-1.3 {pieces that touch only at a corner leave a gap} -body {
    guard_ring::open_targets {{0 0 50 10} {50 10 100 20} {0 90 100 100} {0 0 10 100} {90 10 100 100}} {{40 40 60 60}}
} -result {{40 40 60 60}}

test guard_ring-1.4 {a device outside the ring is open} -body {
    guard_ring::open_targets $ring {{40 40 60 60} {120 40 140 60}}
} -result {{120 40 140 60}}

test guard_ring-1.5 {a device that touches the ring from inside is enclosed} -body {
    guard_ring::open_targets $ring {{10 10 90 90}}
} -result {}

test guard_ring-2.1 {a garbled line is refused with its number} -body {
    guard_ring::check [file join $cases garbled.mag]
} -returnCodes error -match glob -result {*garbled.mag:5: cannot read 'rect 0 0 ten 10'*}

test guard_ring-2.2 {a missing file is refused} -body {
    guard_ring::check [file join $cases missing.mag]
} -returnCodes error -match glob -result {*cannot read*missing.mag*}

test guard_ring-2.3 {a layout with no transistor is refused} -body {
    guard_ring::check [file join $cases no_transistor.mag]
} -returnCodes error -match glob -result {*holds no hv transistor*}

test guard_ring-2.4 {a layout that is not flat is refused} -body {
    guard_ring::check [file join $cases ring_gap.mag]
} -returnCodes error -match glob -result {*is not flat*}

cleanupTests
