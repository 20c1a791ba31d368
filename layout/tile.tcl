set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root engine leaf_table.tcl]
source [file join $root engine sizes.tcl]
source [file join $root engine floorplan.tcl]

namespace eval tile {
    variable placements 0
}

proc tile::grid {value} {
    return [expr {round($value * 100) / 100.0}]
}

proc tile::rect {layer x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} {
        set $name [format %.2fum [grid [set $name]]]
    }
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Magic only prints a message when a leaf cannot be read, so placements are counted and
# compared with the instances of the finished cell.
proc tile::place {leaf orientation x y} {
    variable placements
    getcell $leaf $orientation child 0 0 parent [format %.2fum [grid $x]] [format %.2fum [grid $y]]
    incr placements
}

# a via between two overlapping rectangles, inset so that both metals enclose it
proc tile::via {layer a b} {
    variable viaInset
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1) + $viaInset}]
    set y1 [expr {max($ay1, $by1) + $viaInset}]
    set x2 [expr {min($ax2, $bx2) - $viaInset}]
    set y2 [expr {min($ay2, $by2) - $viaInset}]
    if {$x2 - $x1 < 0.2 - 1e-6 || $y2 - $y1 < 0.2 - 1e-6} {
        return 0
    }
    rect $layer $x1 $y1 $x2 $y2
    return 1
}

proc tile::ring {ring} {
    dict with ring {}
    lassign $inner left bottom right top nx ny
    place $corner 0 [expr {$left - $width}] [expr {$bottom - $width}]
    place $corner 0 $right [expr {$bottom - $width}]
    place $corner 0 [expr {$left - $width}] $top
    place $corner 0 $right $top
    for {set i 0} {$i < $nx} {incr i} {
        place $straight 0 [expr {$left + $i * $piece}] [expr {$bottom - $width}]
        place $straight 0 [expr {$left + $i * $piece}] $top
    }
    for {set j 0} {$j < $ny} {incr j} {
        place $straight 270 $left [expr {$bottom + $j * $piece}]
        place $straight 270 [expr {$right + $width}] [expr {$bottom + $j * $piece}]
    }
}

# fingers, stripes and vias of one array at (x0, y0); returns the stripe rectangles by net
proc tile::fingers {array x0 y0} {
    variable stripeOverhang
    variable column
    variable gateBar
    variable tieBar
    variable viaInset

    dict with array {}
    set stripesOf {source {} drain {}}
    set other [expr {$first eq "source" ? "drain" : "source"}]
    set left [expr {$x0 + [lindex $columns 0] - $stripeOverhang}]
    set right [expr {$x0 + [lindex $columns 1] + $stripeOverhang}]

    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $rowPitch}]

        # fingers, every odd one mirrored about its drain column
        for {set i 0} {$i < $perRow} {incr i} {
            if {$i % 2 == 0} {
                place $leaf 0 [expr {$x0 + $i * $pitch}] $y
            } else {
                place $leaf h [expr {$x0 + ($i - 1) * $pitch + 2 * $drainX}] $y
            }
        }

        # stripes across the row
        set rowStripes {source {} drain {}}
        for {set k 0} {$k < $stripes} {incr k} {
            set net [expr {$k % 2 == 0 ? $first : $other}]
            set s1 [expr {$y + [lindex $span 0] + $k * $stripeStep}]
            set s2 [expr {$s1 + $stripe}]
            set bar [list $left $s1 $right $s2]
            rect metal2 {*}$bar
            dict lappend rowStripes $net $bar
            dict lappend stripesOf $net $bar
        }

        # via1 from each contact column to the stripes of its net
        for {set c 0} {$c <= $perRow} {incr c} {
            set net [expr {$c % 2 == 0 ? "source" : "drain"}]
            set cx [expr {$x0 + $sourceX + $c * $pitch}]
            set columnRect [list [expr {$cx - 0.10 - $viaInset}] [expr {$y + [lindex $column 0]}] \
                [expr {$cx + 0.10 + $viaInset}] [expr {$y + [lindex $column 1]}]]
            foreach bar [dict get $rowStripes $net] {
                via via1 $columnRect $bar
            }

            # bars that join the stripes of this net at every column
            foreach {barName barNet} $bars {
                if {$barNet ne $net} continue
                set barSpan [set $barName]
                set b1 [expr {$y + [lindex $barSpan 0]}]
                set b2 [expr {$y + [lindex $barSpan 1]}]
                set mid [expr {($b1 + $b2) / 2.0}]
                rect via1 [expr {$cx - 0.10}] [expr {$mid - 0.10}] [expr {$cx + 0.10}] [expr {$mid + 0.10}]
            }
        }
    }
    return $stripesOf
}

# vertical feeds at the middle of the rows, source to one side and drain to the other
proc tile::feeds {array stripesOf x0 sourceEnd drainEnd} {
    variable feedGap
    dict with array {}
    set xm [expr {$x0 + $middle}]
    set sourceFeed [list [expr {$xm - $feedGap / 2 - $feed}] 0 [expr {$xm - $feedGap / 2}] 0]
    set drainFeed [list [expr {$xm + $feedGap / 2}] 0 [expr {$xm + $feedGap / 2 + $feed}] 0]
    foreach net {source drain} feedRect [list $sourceFeed $drainFeed] end [list $sourceEnd $drainEnd] {
        set bars [dict get $stripesOf $net]
        set low $end
        set high $end
        foreach bar $bars {
            set low [expr {min($low, [lindex $bar 1])}]
            set high [expr {max($high, [lindex $bar 3])}]
        }
        set feedRect [lreplace $feedRect 1 1 $low]
        set feedRect [lreplace $feedRect 3 3 $high]
        rect metal3 {*}$feedRect
        foreach bar $bars {
            via via2 $feedRect $bar
        }
    }
}

# Metal1, via1, Metal2 and via2 along one side of a ring, from its tap up to a bus on Metal3.
# The vias sit beside the tap contacts rather than on them.
proc tile::tie {x1 x2 tapEdge outward} {
    set s $outward
    set m1 [list [expr {$x1 - 0.30}] [expr {$tapEdge + $s * 0.02}] [expr {$x2 + 0.30}] [expr {$tapEdge + $s * 1.10}]]
    set m2 [list $x1 [expr {$tapEdge + $s * 0.40}] $x2 [expr {$tapEdge + $s * 1.60}]]
    set v1 [list $x1 [expr {$tapEdge + $s * 0.45}] $x2 [expr {$tapEdge + $s * 0.75}]]
    set v2 [list $x1 [expr {$tapEdge + $s * 1.05}] $x2 [expr {$tapEdge + $s * 1.55}]]
    foreach {layer r} [list metal1 $m1 metal2 $m2] {
        lassign $r a b c d
        rect $layer $a [expr {min($b, $d)}] $c [expr {max($b, $d)}]
    }
    foreach {layer r} [list via1 $v1 via2 $v2] {
        lassign $r a b c d
        rect $layer [expr {$a + 0.1}] [expr {min($b, $d)}] [expr {$c - 0.1}] [expr {max($b, $d)}]
    }
}

# The output and ground buses carry the whole load current sideways to their pins, so they
# are doubled on Metal4 and Metal5 away from the ring ties below them. The vias leave a
# window at the pin, whose label must sit on plain Metal3.
proc tile::stack {x1 y1 x2 y2 pin} {
    variable stackWindow
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    foreach {a b} [list [expr {$x1 + 0.1}] [expr {$pin - $stackWindow}] [expr {$pin + $stackWindow}] [expr {$x2 - 0.1}]] {
        rect via3 $a [expr {$y1 + 0.1}] $b [expr {$y2 - 0.1}]
        rect via4 $a [expr {$y1 + 0.1}] $b [expr {$y2 - 0.1}]
    }
}

proc tile::pin {name layer x y number} {
    rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    box [format %.2fum [expr {$x - 0.5}]] [format %.2fum [expr {$y - 0.5}]] \
        [format %.2fum [expr {$x + 0.5}]] [format %.2fum [expr {$y + 0.5}]]
    label $name c $layer
    port make $number
}

# draws a plan of engine/floorplan.tcl into a new cell and returns the cell's name
proc tile::draw {plan} {
    variable placements 0
    dict for {name value} [dict get $plan rules] {
        variable $name $value
    }
    set cell [dict get $plan cell]
    addpath [file join $::root layout leaf]
    cellname create $cell
    load $cell
    snap internal

    if {[dict exists $plan arrays]} {
        bridge $plan
    }

    # limiters and their straps to the buses
    if {[dict exists $plan limiters]} {
        dict for {name block} [dict get $plan limiters] {
            limiter $block
        }
        foreach strap [dict get $plan straps] {
            rect {*}$strap
        }
    }

    # pins
    dict for {name pin} [dict get $plan pins] {
        pin $name {*}$pin
    }

    select top cell
    set instances [llength [instance list children]]
    if {$instances != $placements} {
        error "$placements leaves were placed, but $cell holds $instances"
    }
    return $cell
}

proc tile::bridge {plan} {
    # fingers, stripes, rings, feeds and ties
    foreach name {MP1 MP2 MN1 MN2} {
        set array [dict get $plan arrays $name]
        set geometry [dict get $array geometry]
        set x [dict get $array x]
        set stripesOf [fingers $geometry $x [dict get $array y]]
        ring [dict get $array ring]
        feeds $geometry $stripesOf $x [dict get $array ends source] [dict get $array ends drain]
        tie {*}[dict get $array tie]
    }

    # buses
    foreach name {VSS VOUT} {
        rect metal3 {*}[dict get $plan buses $name]
    }
    foreach name {VSS VOUT} {
        stack {*}[dict get $plan stacks $name]
    }
    foreach name {RFP RFN} {
        rect metal3 {*}[dict get $plan buses $name]
    }

    # cross-couple gate straps
    foreach name {MN1 MN2} {
        gateStrap [dict get $plan arrays $name] [dict get $plan gateStraps $name]
    }
}

# One limiter block of the plan: the shunt array with its ring, feeds and tie, the leaves,
# the wiring and rails, and the names of its inner nets on Metal2.
proc tile::limiter {block} {
    set shunt [dict get $block shunt]
    set geometry [dict get $shunt geometry]
    set x [dict get $shunt x]
    set stripesOf [fingers $geometry $x [dict get $shunt y]]
    ring [dict get $shunt ring]
    feeds $geometry $stripesOf $x [dict get $shunt ends source] [dict get $shunt ends drain]
    tie {*}[dict get $shunt tie]
    foreach item [dict get $block ties] {
        tie {*}$item
    }
    foreach item [dict get $block leaves] {
        place {*}$item
    }
    foreach item [dict get $block rects] {
        rect {*}$item
    }
    dict for {name rail} [dict get $block rails] {
        rect metal3 {*}$rail
    }
    foreach item [dict get $block labels] {
        lassign $item name layer x1 y1 x2 y2
        box [format %.2fum [grid $x1]] [format %.2fum [grid $y1]] [format %.2fum [grid $x2]] [format %.2fum [grid $y2]]
        label $name c $layer
    }
}

# The gate bar of every NMOS row is joined on Metal2 at the row's outer end, carried out of
# the ring, raised to Metal4 and taken to the opposite input's bus.
proc tile::gateStrap {array strap} {
    variable stripeOverhang
    variable gateBar
    variable columnHalf
    set x [dict get $array x]
    set y [dict get $array y]
    dict with array geometry {}
    dict with strap {}
    set half [expr {$width / 2.0}]

    if {$side eq "left"} {
        set inner [expr {$x + [lindex $columns 0] - $columnHalf - 0.8}]
        set joinX1 [expr {$inner - 0.4}]
        set joinX2 $inner
    } else {
        set inner [expr {$x + [lindex $columns 1] + $columnHalf + 0.8}]
        set joinX1 $inner
        set joinX2 [expr {$inner + 0.4}]
    }
    set low [expr {$y + [lindex $gateBar 0]}]
    set high [expr {$y + ($rows - 1) * $rowPitch + [lindex $gateBar 1]}]

    # gate bars to Metal2
    for {set r 0} {$r < $rows} {incr r} {
        set b1 [expr {$y + $r * $rowPitch + [lindex $gateBar 0]}]
        set b2 [expr {$y + $r * $rowPitch + [lindex $gateBar 1]}]
        set x1 [expr {min($x + [lindex $columns 0] - $stripeOverhang, $joinX1)}]
        set x2 [expr {max($x + [lindex $columns 1] + $stripeOverhang, $joinX2)}]
        rect metal2 $x1 $b1 $x2 $b2
        for {set c 0} {$c <= $perRow} {incr c} {
            set cx [expr {$x + $sourceX + $c * $pitch}]
            set mid [expr {($b1 + $b2) / 2.0}]
            rect via1 [expr {$cx - 0.10}] [expr {$mid - 0.10}] [expr {$cx + 0.10}] [expr {$mid + 0.10}]
        }
    }
    rect metal2 $joinX1 $low $joinX2 $high

    # out of the ring on Metal2 at the top gate bar, up to Metal4 on a pad
    set top1 [expr {$high - 0.30}]
    set x1 [expr {min($joinX1, $outer)}]
    set x2 [expr {max($joinX2, $outer)}]
    rect metal2 $x1 $top1 $x2 $high
    set padX1 [expr {$outer - 0.6}]
    set padX2 [expr {$outer + 0.6}]
    rect metal2 $padX1 [expr {$top1 - 0.9}] $padX2 $high
    rect via2 [expr {$padX1 + 0.1}] [expr {$top1 - 0.8}] [expr {$padX2 - 0.1}] [expr {$top1 - 0.3}]
    rect metal3 $padX1 [expr {$top1 - 0.9}] $padX2 [expr {$high + 0.6}]
    rect via3 [expr {$outer - $half + 0.1}] [expr {$high - 0.1}] [expr {$outer + $half - 0.1}] [expr {$high + 0.5}]

    # Metal4 up to the strap's height, then across to the target bus
    rect metal4 [expr {$outer - $half}] [expr {$high - 0.2}] [expr {$outer + $half}] [expr {$height + $half}]
    rect metal4 [expr {min($outer, $target) - $half}] [expr {$height - $half}] \
        [expr {max($outer, $target) + $half}] [expr {$height + $half}]
    rect via3 [expr {$target - $half + 0.1}] [expr {$height - $half + 0.1}] \
        [expr {$target + $half - 0.1}] [expr {$height + $half - 0.1}]
}

# Draws a plan, writes the GDS and, where MAG is given, the .mag hierarchy, and quits.
proc tile::write {plan} {
    global env
    if {[catch {
        set cell [draw $plan]
        select top cell
        file mkdir [file dirname $env(GDS)]
        gds write [file normalize $env(GDS)]

        # saving under a path renames the cell, so the .mag is written after the GDS
        if {[info exists env(MAG)]} {
            file mkdir $env(MAG)
            save [file join $env(MAG) $cell]
        }
    } message]} {
        fail $message
    }
    puts "tile: $cell -> $env(GDS)"
    quit -noprompt
}

proc tile::fail {message} {
    puts stderr "tile: $message"
    puts stderr $::errorInfo
    exit 1
}

# command: the plan of the size table in SIZES, or with LIMITER, a dict of stack, segments and
# shunt, the test cell CELL of one limiter whose nets take PREFIX. A generated layout script
# sets tile::library and sources this file for its procs alone.
if {![info exists tile::library]} {
    if {[catch {
        set leaves [leaf_table::load [file join $root layout leaf leaves.tcl]]
        if {[info exists env(LIMITER)]} {
            floorplan::limiterCell $leaves $env(LIMITER) $env(PREFIX) $env(CELL)
        } else {
            floorplan::plan [sizes::load $env(SIZES)] $leaves
        }
    } plan]} {
        tile::fail $plan
    }
    tile::write $plan
}
