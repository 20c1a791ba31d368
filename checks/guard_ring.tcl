namespace eval guard_ring {
    # Magic's long names first, then the short ones that hand-written files may use
    variable taps {
        p {hvpsubdiff hvpsubdiffcont hvptapdiff hvptapdiffcont hvpsd hvpsc hvptap hvptapc}
        n {hvnsubdiff hvnsubdiffcont hvntapdiff hvntapdiffcont hvnsd hvnsc hvntap hvntapc}
    }
    variable devices {
        p {hvnmos hvndiff hvndiffc hvndc}
        n {hvpmos hvpdiff hvpdiffc hvpdc}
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

# Flood the space outside the walls on a grid compressed to the rectangles' edges and
# return the targets that the flood reaches. The flood moves diagonally too, so walls
# that touch only at a corner leave a gap.
proc guard_ring::open_targets {walls targets} {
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

# Every transistor diffusion must lie inside a closed ring of its own tap type:
# p+ around NMOS, n+ around PMOS. Returns the number of transistor rectangles checked.
proc guard_ring::check {path} {
    variable taps
    variable devices
    set layers [layers $path]
    set checked 0
    set failures {}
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
        incr checked [llength $targets]
        if {[llength $targets] == 0} continue
        foreach rect [open_targets $walls $targets] {
            lappend failures "[expr {$type eq "p" ? "NMOS" : "PMOS"}] diffusion at {$rect} has no closed $type+ ring"
        }
    }
    if {$checked == 0} {
        error "guard ring: $path holds no hv transistor"
    }
    if {[llength $failures]} {
        error "guard ring: $path:\n[join $failures \n]"
    }
    return $checked
}

# command: each layout is flattened by Magic under build/check, then checked
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh checks/guard_ring.tcl LAYOUT.mag ..."
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root engine magic.tcl]
    set status 0
    foreach path $argv {
        set folder [file join $root build check [file rootname [file tail $path]]]
        if {[catch {guard_ring::check [magic::flatten $path $folder]} result]} {
            puts stderr $result
            set status 1
        } else {
            puts "guard ring: $path: $result transistor rectangles inside closed rings"
        }
    }
    exit $status
}
