package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine magic.tcl]
source [file join $root checks guard_ring.tcl]
set cases [file join $root tests cases guard_ring]
set nmos_schematic [file join $root layout test test_nmos_finger.spice]
set work [file join $root build tests guard_ring]
file delete -force $work
file mkdir $work
set cell rectifier_implant_6m78
set bridge [file join $root build bridge]
set rectifier [file join $bridge mag $cell.mag]
set schematic [file join $bridge $cell.spice]

# exit status and output of a command
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# the tiled test bridge and its schematic, built by make
proc build_rectifier {} {
    global root cell rectifier
    exec make -C $root --no-print-directory build/bridge/mag/$cell.mag build/bridge/$cell.spice 2>@1
    if {![file exists $rectifier]} {
        error "make left no $rectifier"
    }
}

# the test bridge flattened by Magic once, for the tests that read it without Magic
proc rectifier_flat {} {
    global rectifier work
    if {![info exists ::flat]} {
        build_rectifier
        set ::flat [magic::flatten $rectifier [file join $work flat]]
    }
    return $::flat
}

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
    guard_ring::verify [file join $cases garbled.mag] $nmos_schematic
} -returnCodes error -match glob -result {*garbled.mag:5: cannot read 'rect 0 0 ten 10'*}

test guard_ring-2.2 {a missing file is refused} -body {
    guard_ring::verify [file join $cases missing.mag] $nmos_schematic
} -returnCodes error -match glob -result {*cannot read*missing.mag*}

test guard_ring-2.3 {a layout with no transistor is refused} -body {
    guard_ring::verify [file join $cases no_transistor.mag] $nmos_schematic
} -returnCodes error -match glob -result {*holds no hv transistor*}

test guard_ring-2.4 {a layout that is not flat is refused} -body {
    guard_ring::verify [file join $cases ring_gap.mag] $nmos_schematic
} -returnCodes error -match glob -result {*is not flat*}

# transistors as connected gate regions
test guard_ring-3.1 {rectangles that share an edge or overlap are one transistor} -body {
    lsort [lmap region [guard_ring::regions {{0 0 10 10} {10 0 20 10} {15 5 30 30} {100 0 110 10}}] {llength $region}]
} -result {1 3}

test guard_ring-3.2 {rectangles that meet only at a corner are two transistors} -body {
    llength [guard_ring::regions {{0 0 10 10} {10 10 20 20}}]
} -result 2

test guard_ring-3.3 {a region is joined through a rectangle listed after its neighbours} -body {
    llength [guard_ring::regions {{20 0 30 10} {0 0 10 10} {50 0 60 10} {10 5 20 6}}]
} -result 2

test guard_ring-3.4 {no rectangles, no transistor} -body {
    guard_ring::regions {}
} -result {}

test guard_ring-3.5 {a gate drawn as two abutting rectangles is one transistor} -body {
    guard_ring::verify [file join $cases split_gate.mag] [file join $root layout test test_nmos_finger.spice]
} -result {NMOS 1 PMOS 0}

test guard_ring-3.6 {a transistor layer that the check does not judge is refused} -body {
    guard_ring::verify [file join $cases lv_nmos.mag] [file join $root layout test test_nmos_finger.spice]
} -returnCodes error -match glob -result {*lv_nmos.mag:
1 rectangles of nmos, a transistor that the check does not judge}

# Magic's log
proc text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test guard_ring-4.1 {the lines Magic prints on a good build raise no alarm} -body {
    magic::unread [text [file join $cases magic_clean.txt]]
} -result {}

test guard_ring-4.2 {each line that reports a cell or file not read is found with its number} -body {
    lmap item [magic::unread [text [file join $cases magic_unread.txt]]] {lindex $item 0}
} -result {2 3 4 6 7 8 9}

test guard_ring-4.3 {the log command passes a good log in silence} -body {
    run tclsh [file join $root engine magic.tcl] -log [file join $cases magic_clean.txt]
} -result {0 {}}

test guard_ring-4.4 {the log command fails a log with an unread cell and names the log and line} -body {
    run tclsh [file join $root engine magic.tcl] -log [file join $cases magic_clean.txt] [file join $cases magic_unread.txt]
} -match glob -result {1 {magic: the log *magic_unread.txt reports what Magic could not read:
*magic_unread.txt:2: File /work/main/layout/leaf/nmos_finger.mag couldn't be read
*magic_unread.txt:9: Error while reading cell "rectifier_implant_6m78" (byte position 461771): Unexpected EOF.}}

test guard_ring-4.5 {the log command fails on a missing log} -body {
    run tclsh [file join $root engine magic.tcl] -log [file join $cases missing.txt]
} -match glob -result {1 {magic: cannot read the log *missing.txt}}

# the command's arguments and schematics
set command [file join $root checks guard_ring.tcl]

test guard_ring-5.1 {a missing schematic fails before Magic runs} -body {
    run tclsh $command [file join $root layout test test_nmos_finger.mag] [file join $cases missing.spice]
} -match glob -result {1 {guard ring: *missing.spice: no such file
guard ring: *test_nmos_finger.mag: failed (Magic 0.* s, check 0.00 s)}}

test guard_ring-5.2 {a layout without its schematic is refused} -body {
    run tclsh $command [file join $root layout test test_nmos_finger.mag]
} -match glob -result {2 {usage: tclsh checks/guard_ring.tcl LAYOUT.mag SCHEMATIC.spice*}}

test guard_ring-5.3 {two layouts are not a layout and its schematic} -body {
    run tclsh $command [file join $root layout test test_nmos_finger.mag] [file join $root layout test test_pmos_finger.mag]
} -match glob -result {2 {guard ring: '*test_nmos_finger.mag *test_pmos_finger.mag' is not a layout and its schematic*}}

# the intact layouts
test guard_ring-6.1 {the test cells and the test bridge pass with their transistors counted} -body {
    build_rectifier
    set arguments {}
    foreach name {test_nmos_finger test_pmos_finger} {
        lappend arguments [file join $root layout test $name.mag] [file join $root layout test $name.spice]
    }
    lassign [run tclsh $command {*}$arguments $rectifier $schematic] status output
    list $status [lmap line [split $output \n] {
        regsub {^guard ring: \S+/(\S+): (.*), as \S+/(\S+) has \(Magic [0-9.]+ s, check [0-9.]+ s\)$} $line {\1: \2, \3} line
        set line
    }]
} -result {0 {{test_nmos_finger.mag: 0 PMOS and 1 NMOS transistors inside closed rings, test_nmos_finger.spice} {test_pmos_finger.mag: 1 PMOS and 0 NMOS transistors inside closed rings, test_pmos_finger.spice} {rectifier_implant_6m78.mag: 200 PMOS and 50 NMOS transistors inside closed rings, rectifier_implant_6m78.spice}}}

# by hand: MP1 and MP2 of 100 PMOS fingers, MN1 and MN2 of 25 NMOS fingers
test guard_ring-6.2 {the test bridge holds 2 x 100 PMOS and 2 x 25 NMOS transistors, as its schematic has} -body {
    set hand [dict create NMOS [expr {2 * 25}] PMOS [expr {2 * 100}]]
    set counted [guard_ring::verify [rectifier_flat] $schematic $rectifier]
    list [expr {$counted eq $hand}] [expr {[guard_ring::fingers $schematic] eq $hand}] \
        [llength [dict get [guard_ring::layers [rectifier_flat]] hvpmos]] \
        [llength [dict get [guard_ring::layers [rectifier_flat]] hvnmos]]
} -result {1 1 200 50}

test guard_ring-6.3 {a schematic with one finger more than the layout fails with both counts} -body {
    guard_ring::verify [rectifier_flat] [file join $cases rectifier_one_more.spice] $rectifier
} -returnCodes error -match glob -result {guard ring: *rectifier_implant_6m78.mag:
*rectifier_implant_6m78.mag holds 200 PMOS transistors (connected hvpmos regions), *rectifier_one_more.spice has 201 sg13_hv_pmos fingers}

test guard_ring-6.4 {a schematic with one finger fewer than the layout fails with both counts} -body {
    guard_ring::verify [rectifier_flat] [file join $cases rectifier_one_fewer.spice] $rectifier
} -returnCodes error -match glob -result {guard ring: *rectifier_implant_6m78.mag:
*rectifier_implant_6m78.mag holds 50 NMOS transistors (connected hvnmos regions), *rectifier_one_fewer.spice has 49 sg13_hv_nmos fingers}

test guard_ring-6.5 {the test bridge held to a one-finger NMOS schematic fails on both counts} -body {
    guard_ring::verify [rectifier_flat] [file join $root layout test test_nmos_finger.spice] $rectifier
} -returnCodes error -match glob -result {*holds 50 NMOS transistors (connected hvnmos regions), *test_nmos_finger.spice has 1 sg13_hv_nmos fingers
*holds 200 PMOS transistors (connected hvpmos regions), *test_nmos_finger.spice has 0 sg13_hv_pmos fingers}

# Planted leaves: a copy of the project's checks and leaves in a folder of its own, the NMOS
# leaf changed there, and the test bridge pointed at that copy. Returns the command's status
# and output.
proc planted {name change} {
    global root work cell rectifier schematic
    build_rectifier
    set copy [file join $work $name]
    file mkdir [file join $copy layout] [file join $copy extract] [file join $copy mag]
    file copy [file join $root engine] [file join $root checks] $copy
    file copy [file join $root extract spice_lines.tcl] [file join $copy extract]
    file copy [file join $root layout leaf] [file join $copy layout]
    set channel [open $rectifier]
    set text [read $channel]
    close $channel
    set channel [open [file join $copy mag $cell.mag] w]
    puts -nonewline $channel [string map [list [file join $root layout leaf] [file join $copy layout leaf]] $text]
    close $channel

    set leaf [file join $copy layout leaf nmos_finger.mag]
    set channel [open $leaf]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    switch -- $change {
        missing { file delete $leaf }
        empty { set lines {} }
        garbled { set lines [lreplace $lines 5 5 "rect 0 0 ten 10"] }
        half { set lines [lrange $lines 0 [expr {[llength $lines] / 2 - 1}]] }
        no_gate {
            set at [lsearch -exact $lines "<< hvnmos >>"]
            set lines [lreplace $lines $at $at+1]
        }
        intact {}
        default { error "no such change $change" }
    }
    if {[file exists $leaf]} {
        set channel [open $leaf w]
        puts -nonewline $channel [join [lmap line $lines {string cat $line \n}] ""]
        close $channel
    }
    run tclsh [file join $copy checks guard_ring.tcl] [file join $copy mag $cell.mag] $schematic
}

test guard_ring-7.0 {the copy with its leaves intact passes} -body {
    planted intact intact
} -match glob -result {0 {guard ring: */intact/mag/rectifier_implant_6m78.mag: 200 PMOS and 50 NMOS transistors inside closed rings, as */rectifier_implant_6m78.spice has (Magic * s, check * s)}}

test guard_ring-7.1 {a missing leaf fails with the line of Magic's log that names it} -body {
    planted missing missing
} -match glob -result {1 {magic: the log */missing/build/check/rectifier_implant_6m78/magic.log reports what Magic could not read:
*/magic.log:*: File */missing/layout/leaf/nmos_finger.mag couldn't be read
guard ring: */rectifier_implant_6m78.mag: failed (Magic * s, check 0.00 s)}}

foreach {number change} {7.2 empty 7.3 garbled 7.4 half} {
    test guard_ring-$number "a leaf $change fails with the line of Magic's log that names it" -body {
        planted $change $change
    } -match glob -result [list 1 "magic: the log */$change/build/check/rectifier_implant_6m78/magic.log reports what Magic could not read:
*/magic.log:*: File nmos_finger contained format error
guard ring: */rectifier_implant_6m78.mag: failed (Magic * s, check 0.00 s)"]
}

# Magic reads a leaf that lost its gate without a word; the count against the schematic fails it
test guard_ring-7.5 {a leaf without its gate fails on the NMOS count} -body {
    planted no_gate no_gate
} -match glob -result {1 {guard ring: */no_gate/mag/rectifier_implant_6m78.mag:
*/rectifier_implant_6m78.mag holds 0 NMOS transistors (connected hvnmos regions), */rectifier_implant_6m78.spice has 50 sg13_hv_nmos fingers
guard ring: */rectifier_implant_6m78.mag: failed (Magic * s, check * s)}}

# messages of open diffusion
test guard_ring-8.1 {five open NMOS rectangles give three by place and the number of the rest} -body {
    guard_ring::open_messages {p {{{0 0 1 1} {2 0 3 1} {4 0 5 1} {6 0 7 1} {8 0 9 1}} {{0 0 1 1} {2 0 3 1} {4 0 5 1} {6 0 7 1} {8 0 9 1}}} n {{} {}}}
} -result {{NMOS diffusion at {0 0 1 1} has no closed p+ ring} {NMOS diffusion at {2 0 3 1} has no closed p+ ring} {NMOS diffusion at {4 0 5 1} has no closed p+ ring} {and 2 more NMOS diffusion rectangles with no closed p+ ring}}

test guard_ring-8.2 {three open PMOS rectangles are all named} -body {
    llength [guard_ring::open_messages {p {{} {}} n {{{0 0 1 1} {2 0 3 1} {4 0 5 1}} {{0 0 1 1} {2 0 3 1} {4 0 5 1}}}}]
} -result 3

test guard_ring-8.3 {a device in an open ring is counted among the transistors outside closed rings} -body {
    set flat [magic::flatten [file join $cases ring_gap.mag] [file join $work gap]]
    guard_ring::verify $flat $nmos_schematic
} -returnCodes error -match glob -result {*1 of 1 NMOS transistors lie in no closed p+ ring*}

# limiters: every transistor of the test limiter in a ring of its own tap type
set limiter [file join $root layout test test_limiter.mag]
set limiter_schematic [file join $root layout test test_limiter.spice]

test guard_ring-9.1 {the test limiter holds its 41 PMOS and 2 NMOS transistors inside closed rings} -body {
    guard_ring::verify [magic::flatten $limiter [file join $work limiter]] $limiter_schematic $limiter
} -result {NMOS 2 PMOS 41}

test guard_ring-9.2 {a stack device whose ring lacks its top side fails} -body {
    set flat [magic::flatten [file join $cases limiter_open_stack.mag] [file join $work limiter_open_stack] \
        [list [file join $root layout leaf] $cases]]
    guard_ring::verify $flat $limiter_schematic
} -returnCodes error -match glob -result {guard ring: *limiter_open_stack_flat.mag:
1 of 41 PMOS transistors lie in no closed n+ ring
PMOS diffusion at * has no closed n+ ring*}

test guard_ring-9.3 {a sense leaf whose ring lacks its right side fails for both its NMOS} -body {
    set flat [magic::flatten [file join $cases limiter_open_sense.mag] [file join $work limiter_open_sense] \
        [list [file join $root layout leaf] $cases]]
    guard_ring::verify $flat $limiter_schematic
} -returnCodes error -match glob -result {guard ring: *limiter_open_sense_flat.mag:
2 of 2 NMOS transistors lie in no closed p+ ring
NMOS diffusion at * has no closed p+ ring*}

# the flood of each connected wall region alone against the flood of the whole layout
test guard_ring-9.4 {two rings side by side each enclose their own device, one open ring does not} -body {
    set left {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}
    set right {{200 0 300 10} {200 90 300 100} {200 10 210 90} {290 10 300 49} {290 50 300 90}}
    guard_ring::open_targets [concat $left $right] {{40 40 60 60} {240 40 260 60} {120 40 140 60}}
} -result {{240 40 260 60} {120 40 140 60}}

test guard_ring-9.5 {a device inside an open ring that lies inside a closed one is enclosed} -body {
    set outer {{0 0 300 10} {0 290 300 300} {0 10 10 290} {290 10 300 290}}
    set inner {{100 100 200 110} {100 190 200 200} {100 110 110 190} {190 110 200 149} {190 150 200 190}}
    guard_ring::open_targets [concat $inner $outer] {{140 140 160 160} {50 50 60 60}}
} -result {}

test guard_ring-9.6 {a device that reaches past its ring is open} -body {
    guard_ring::open_targets $ring {{40 40 120 60}}
} -result {{40 40 120 60}}

cleanupTests
