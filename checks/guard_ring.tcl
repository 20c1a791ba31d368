source [file join [file dirname [file normalize [info script]]] .. engine structure.tcl]

namespace eval guard_ring {
    # Magic's long names first, then the short ones that hand-written files may use
    variable taps {
        p {hvpsubdiff hvpsubdiffcont hvptapdiff hvptapdiffcont hvpsd hvpsc hvptap hvptapc}
        n {hvnsubdiff hvnsubdiffcont hvntapdiff hvntapdiffcont hvnsd hvnsc hvntap hvntapc}
    }
    variable devices {
        p {hvnmos hvntransistor hvnfet hvndiff hvndiffc hvndc}
        n {hvpmos hvptransistor hvpfet hvpdiff hvpdiffc hvpdc}
    }

    # the gate layers of each kind of transistor, with the kit's model of its fingers
    variable gates {
        NMOS {tap p model sg13_hv_nmos layers {hvnmos hvntransistor hvnfet}}
        PMOS {tap n model sg13_hv_pmos layers {hvpmos hvptransistor hvpfet}}
    }

    # transistor layers that the check does not judge; a layout that holds one is refused
    variable unjudged {
        nmos ntransistor nfet pmos ptransistor pfet
        hvnmosesd hvntransistoresd hvnfetesd hvpmosesd hvptransistoresd hvpfetesd
    }
}

# layers of a flattened .mag file: a dict from layer to rectangles {x1 y1 x2 y2}
proc guard_ring::layers {path} {
    if {[catch {open $path} channel]} {
        error "guard ring: cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set layers {}
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        switch -regexp -matchvar match -- $line {
            {^$} - {^magic$} - {^timestamp -?\d+$} - {^magscale \d+ \d+$} -
            {^[rf]label } - {^port } - {^string } {}
            {^tech (\S+)$} {
                if {[lindex $match 1] ne "ihp-sg13g2"} {
                    error "guard ring: $path is drawn in [lindex $match 1], not ihp-sg13g2"
                }
            }
            {^<< (\S+) >>$} { set layer [lindex $match 1] }
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                if {$layer eq ""} {
                    error "guard ring: $path:$number: a rectangle outside any layer"
                }
                dict lappend layers $layer [lrange $match 1 4]
            }
            {^use } {
                error "guard ring: $path:$number: the layout is not flat"
            }
            default {
                error "guard ring: $path:$number: cannot read '$line'"
            }
        }
    }
    if {$layer ne "end"} {
        error "guard ring: $path ends before '<< end >>'"
    }
    return $layers
}

# The targets that no closed ring of walls encloses. A closed ring is edge-connected, so it
# lies within one connected region of the walls, and each region is flooded alone with the
# targets inside its bounding box, since a flood of the whole layout costs the product of
# all its distinct edges across and along.
proc guard_ring::open_targets {walls targets} {
    set enclosed {}
    foreach region [regions $walls] {
        lassign [lindex $region 0] left bottom right top
        foreach rect $region {
            lassign $rect x1 y1 x2 y2
            set left [expr {min($left, $x1)}]
            set bottom [expr {min($bottom, $y1)}]
            set right [expr {max($right, $x2)}]
            set top [expr {max($top, $y2)}]
        }
        set inside {}
        foreach rect $targets {
            lassign $rect x1 y1 x2 y2
            if {$x1 >= $left && $y1 >= $bottom && $x2 <= $right && $y2 <= $top} {
                lappend inside $rect
            }
        }
        if {[llength $inside] == 0} continue
        set reached {}
        foreach rect [reached_targets $region $inside] {
            dict set reached $rect 1
        }
        foreach rect $inside {
            if {![dict exists $reached $rect]} {
                dict set enclosed $rect 1
            }
        }
    }
    set open {}
    foreach rect $targets {
        if {![dict exists $enclosed $rect]} {
            lappend open $rect
        }
    }
    return $open
}

# Flood the space outside the walls on a grid compressed to the rectangles' edges and
# return the targets that the flood reaches. The flood moves diagonally too, so walls
# that touch only at a corner leave a gap.
proc guard_ring::reached_targets {walls targets} {
    set xs {}
    set ys {}
    foreach rect [concat $walls $targets] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set i 0
    foreach x $xs { set column($x) $i; incr i }
    set i 0
    foreach y $ys { set row($y) $i; incr i }

    # wall cells
    foreach rect $walls {
        lassign $rect x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                set wall($i,$j) 1
            }
        }
    }

    # flood from the corner cell, which lies outside every rectangle
    set reached(0,0) 1
    set stack {{0 0}}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set u [expr {$i + $di}]
            set v [expr {$j + $dj}]
            if {$u < 0 || $v < 0 || $u >= $columns || $v >= $rows} continue
            if {[info exists wall($u,$v)] || [info exists reached($u,$v)]} continue
            set reached($u,$v) 1
            lappend stack [list $u $v]
        }
    }

    set open {}
    foreach rect $targets {
        lassign $rect x1 y1 x2 y2
        set hit 0
        for {set i $column($x1)} {$i < $column($x2) && !$hit} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                if {[info exists reached($i,$j)]} {
                    set hit 1
                    break
                }
            }
        }
        if {$hit} {
            lappend open $rect
        }
    }
    return $open
}

# The rectangles of the device layers of each tap type, and those that the flood from
# outside reaches: {p {targets open} n {targets open}}.
proc guard_ring::flood {layers} {
    variable taps
    variable devices
    set result {}
    foreach type {p n} {
        set walls {}
        foreach layer [dict get $taps $type] {
            if {[dict exists $layers $layer]} {
                lappend walls {*}[dict get $layers $layer]
            }
        }
        set targets {}
        foreach layer [dict get $devices $type] {
            if {[dict exists $layers $layer]} {
                lappend targets {*}[dict get $layers $layer]
            }
        }
        set open {}
        if {[llength $targets]} {
            set open [open_targets $walls $targets]
        }
        dict set result $type [list $targets $open]
    }
    return $result
}

# the first three open device rectangles of each tap type, then their number
proc guard_ring::open_messages {flooded} {
    set failures {}
    dict for {type pair} $flooded {
        set open [lindex $pair 1]
        set kind [expr {$type eq "p" ? "NMOS" : "PMOS"}]
        foreach rect [lrange $open 0 2] {
            lappend failures "$kind diffusion at {$rect} has no closed $type+ ring"
        }
        if {[llength $open] > 3} {
            lappend failures "and [expr {[llength $open] - 3}] more $kind diffusion rectangles with no closed $type+ ring"
        }
    }
    return $failures
}

# Connected regions of rectangles, each a list of its rectangles. Rectangles that overlap
# or share a stretch of edge are one region; rectangles that meet only at a corner are not,
# as Magic joins no tiles there.
proc guard_ring::regions {rects} {
    set count [llength $rects]
    set keyed {}
    set i 0
    foreach rect $rects {
        lappend keyed [list [lindex $rect 0] $i]
        incr i
    }
    set order [lmap item [lsort -integer -index 0 $keyed] {lindex $item 1}]
    array set parent {}
    for {set a 0} {$a < $count} {incr a} {
        set i [lindex $order $a]
        lassign [lindex $rects $i] x1 y1 x2 y2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set j [lindex $order $b]
            lassign [lindex $rects $j] u1 v1 u2 v2
            if {$u1 > $x2} break
            set dx [expr {min($x2, $u2) - max($x1, $u1)}]
            set dy [expr {min($y2, $v2) - max($y1, $v1)}]
            if {$dx < 0 || $dy < 0 || ($dx == 0 && $dy == 0)} continue
            set ri [structure::find_root parent $i]
            set rj [structure::find_root parent $j]
            if {$ri != $rj} {
                set parent($ri) $rj
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [structure::find_root parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

# fingers of each kind in a schematic: {NMOS n PMOS n}
proc guard_ring::fingers {schematic} {
    variable gates
    set netlist [structure::read $schematic "guard ring"]
    set fingers {}
    dict for {kind gate} $gates {
        dict set fingers $kind 0
    }
    foreach device [dict get $netlist devices] {
        dict for {kind gate} $gates {
            if {[dict get $device model] eq [dict get $gate model]} {
                dict incr fingers $kind [dict get $device fingers]
            }
        }
    }
    return $fingers
}

# Every transistor must lie inside a closed ring of its own tap type, p+ around NMOS and
# n+ around PMOS, and the transistors of each kind, counted as connected gate regions, must
# number the fingers of the schematic. Returns {NMOS n PMOS n}.
proc guard_ring::verify {path schematic {layout ""}} {
    variable gates
    variable unjudged
    if {$layout eq ""} {
        set layout $path
    }
    set fingers [fingers $schematic]
    set layers [layers $path]

    set failures {}
    foreach layer $unjudged {
        if {[dict exists $layers $layer]} {
            lappend failures "[llength [dict get $layers $layer]] rectangles of $layer, a transistor that the check does not judge"
        }
    }

    set flooded [flood $layers]
    set inside {}
    set counts {}
    dict for {kind gate} $gates {
        set rects {}
        foreach layer [dict get $gate layers] {
            if {[dict exists $layers $layer]} {
                lappend rects {*}[dict get $layers $layer]
            }
        }
        set open {}
        foreach rect [lindex [dict get $flooded [dict get $gate tap]] 1] {
            dict set open $rect 1
        }
        set found 0
        set closed 0
        foreach region [regions $rects] {
            incr found
            set reached 0
            foreach rect $region {
                if {[dict exists $open $rect]} {
                    set reached 1
                    break
                }
            }
            if {!$reached} {
                incr closed
            }
        }
        dict set counts $kind $found
        dict set inside $kind $closed
        if {$closed < $found} {
            lappend failures "[expr {$found - $closed}] of $found $kind transistors lie in no closed [dict get $gate tap]+ ring"
        }
        set expected [dict get $fingers $kind]
        if {$found != $expected} {
            lappend failures "$layout holds $found $kind transistors (connected [lindex [dict get $gate layers] 0] regions), $schematic has $expected [dict get $gate model] fingers"
        }
    }
    if {[dict get $counts NMOS] + [dict get $counts PMOS] == 0} {
        error "guard ring: $layout holds no hv transistor"
    }
    lappend failures {*}[open_messages $flooded]
    if {[llength $failures]} {
        error "guard ring: $layout:\n[join $failures \n]"
    }
    return $inside
}

# command: each layout, with its schematic after it, is flattened by Magic under
# build/check and checked, and the time of each part is printed
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh checks/guard_ring.tcl LAYOUT.mag SCHEMATIC.spice ?LAYOUT.mag SCHEMATIC.spice ...?"
    if {[llength $argv] == 0 || [llength $argv] % 2} {
        puts stderr $usage
        exit 2
    }
    foreach {layout schematic} $argv {
        if {[file extension $layout] ne ".mag" || [file extension $schematic] eq ".mag"} {
            puts stderr "guard ring: '$layout $schematic' is not a layout and its schematic\n$usage"
            exit 2
        }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root engine magic.tcl]
    set status 0
    foreach {layout schematic} $argv {
        set folder [file join $root build check [file rootname [file tail $layout]]]
        set start [clock milliseconds]
        set flattened ""
        if {[catch {
            # the schematic is read before Magic runs, so that a missing one fails at once
            guard_ring::fingers $schematic
            set flat [magic::flatten $layout $folder]
            set flattened [clock milliseconds]
            set inside [guard_ring::verify $flat $schematic $layout]
        } result]} {
            puts stderr $result
            set status 1
            set inside ""
        }
        set end [clock milliseconds]
        if {$flattened eq ""} {
            set flattened $end
        }
        set times [format "Magic %.2f s, check %.2f s" \
            [expr {($flattened - $start) / 1000.0}] [expr {($end - $flattened) / 1000.0}]]
        if {$inside ne ""} {
            puts "guard ring: $layout: [dict get $inside PMOS] PMOS and [dict get $inside NMOS] NMOS transistors inside closed rings, as $schematic has ($times)"
        } else {
            puts stderr "guard ring: $layout: failed ($times)"
        }
    }
    exit $status
}
