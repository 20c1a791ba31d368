set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root engine leaf_table.tcl]
source [file join $root engine sizes.tcl]

namespace eval tile {
    # leaf facts that the leaf table does not hold: the Metal1 of a contact column, the gate
    # bar and the PMOS tie bar, as offsets from the finger origin in um
    variable column {0.02 9.98}
    variable columnHalf 0.13
    variable gateBar {10.22 10.52}
    variable tieBar {-0.71 -0.45}

    # rows of NMOS fingers keep a gap, PMOS rows abut so that their wells merge
    variable rowGap {nmos_finger 0.80 pmos_finger 0.0}

    # clearance from a finger array to the inner edge of its ring, as in the test cells
    variable ringClearance {p 1.44 n 1.84}

    variable stripeGap 0.30
    variable stripeOverhang 0.30
    variable feedGap 0.30
    variable viaInset 0.05
    variable columnGap 2.0
    variable padMargin 2.5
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

# geometry of one transistor array in its own coordinates, finger 0 of row 0 at the origin
proc tile::arrayGeometry {leaves sizes role} {
    variable feedGap
    variable column
    variable gateBar
    variable tieBar
    variable rowGap
    variable stripeGap

    set size [dict get $sizes transistor $role]
    set leafName [dict get $size leaf]
    if {![dict exists $leaves $leafName]} {
        error "tile: transistor $role: leaf $leafName is not in the leaf table"
    }
    set leaf [dict get $leaves $leafName]
    foreach field {width length} {
        if {abs([dict get $leaf $field] - [dict get $size $field]) > 1e-6} {
            error "tile: transistor $role: field $field [dict get $size $field] differs from leaf $leafName ([dict get $leaf $field])"
        }
    }
    if {[dict get $leaf device] ne [dict get $size model]} {
        error "tile: transistor $role: field model [dict get $size model] differs from leaf $leafName ([dict get $leaf device])"
    }

    set rows [dict get $size rows]
    set perRow [expr {[dict get $size fingers] / $rows}]
    set pitch [dict get $leaf pitch]
    set sourceX [lindex [dict get $leaf source] 0]
    set drainX [lindex [dict get $leaf drain] 0]
    lassign [dict get $leaf bbox] bx1 by1 bx2 by2
    set rowPitch [expr {$by2 - $by1 + [dict get $rowGap $leafName]}]
    set pmos [expr {[dict get $leaf device] eq "sg13_hv_pmos"}]

    # Stripes cover the columns, and in the PMOS also the gate and tie bars at VOUT. In the
    # NMOS the top stripe stops 0.32 um short of the gate bar, whose Metal2 carries the gate.
    if {$pmos} {
        set span [list [lindex $tieBar 0] [lindex $gateBar 1]]
        set first drain
    } else {
        set span [list [lindex $column 0] [expr {[lindex $column 1] - 0.08}]]
        set first source
    }
    set count [dict get $size stripes]
    set stripe [dict get $size stripe]
    set gap [expr {([lindex $span 1] - [lindex $span 0] - $count * $stripe) / ($count - 1)}]
    if {$gap < $stripeGap} {
        error "tile: transistor $role: $count stripes of $stripe um leave [format %.3f $gap] um between them, less than $stripeGap"
    }

    set lastColumn [expr {$sourceX + $perRow * $pitch}]
    set middle [expr {($sourceX + $lastColumn) / 2.0}]
    set feed [dict get $size feed]
    if {2 * $feed + $feedGap > $lastColumn - $sourceX} {
        error "tile: transistor $role: field feed: two feeds of $feed um do not fit a row of [format %.2f [expr {$lastColumn - $sourceX}]] um"
    }
    dict set array role $role
    dict set array leaf $leafName
    dict set array pmos $pmos
    dict set array rows $rows
    dict set array perRow $perRow
    dict set array pitch $pitch
    dict set array sourceX $sourceX
    dict set array drainX $drainX
    dict set array rowPitch $rowPitch
    dict set array first $first
    dict set array span $span
    dict set array stripe $stripe
    dict set array stripeStep [expr {$stripe + $gap}]
    dict set array stripes $count
    dict set array middle $middle
    dict set array feed $feed
    dict set array box [list [expr {$bx1}] [expr {$by1}] \
        [expr {($perRow - 2) * $pitch + 2 * $drainX - $bx1}] \
        [expr {($rows - 1) * $rowPitch + $by2}]]
    if {$perRow % 2 == 1} {
        # an odd row ends on an unmirrored finger
        dict set array box [lreplace [dict get $array box] 2 2 [expr {($perRow - 1) * $pitch + $bx2}]]
    }
    dict set array columns [list $sourceX $lastColumn]
    return $array
}

# the ring's tap inner edge around an array box, in whole straight pieces
proc tile::ringBox {box tap piece} {
    variable ringClearance
    set clearance [dict get $ringClearance $tap]
    lassign $box x1 y1 x2 y2
    set width [expr {$x2 - $x1 + 2 * $clearance}]
    set height [expr {$y2 - $y1 + 2 * $clearance}]
    set nx [expr {int(ceil($width / $piece - 1e-9))}]
    set ny [expr {int(ceil($height / $piece - 1e-9))}]
    set left [grid [expr {($x1 + $x2) / 2.0 - $nx * $piece / 2.0}]]
    set bottom [grid [expr {($y1 + $y2) / 2.0 - $ny * $piece / 2.0}]]
    return [list $left $bottom [expr {$left + $nx * $piece}] [expr {$bottom + $ny * $piece}] $nx $ny]
}

proc tile::ring {leaves tap inner} {
    lassign $inner left bottom right top nx ny
    set straight ${tap}tap_ring_straight
    set corner ${tap}tap_ring_corner
    set piece [dict get $leaves $straight length]
    set width [dict get $leaves $straight width]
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

            # the PMOS gate and tie bars join the drain stripes at every column
            if {$pmos && $net eq "drain"} {
                foreach barSpan [list $gateBar $tieBar] {
                    set b1 [expr {$y + [lindex $barSpan 0]}]
                    set b2 [expr {$y + [lindex $barSpan 1]}]
                    set mid [expr {($b1 + $b2) / 2.0}]
                    rect via1 [expr {$cx - 0.10}] [expr {$mid - 0.10}] [expr {$cx + 0.10}] [expr {$mid + 0.10}]
                }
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
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    foreach {a b} [list [expr {$x1 + 0.1}] [expr {$pin - 1.0}] [expr {$pin + 1.0}] [expr {$x2 - 0.1}]] {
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

proc tile::build {sizesPath} {
    variable columnGap
    variable padMargin

    set leaves [leaf_table::load [file join $::root layout leaf leaves.tcl]]
    set sizes [sizes::load $sizesPath]
    set cell [dict get $sizes cell]
    set bus [dict get $sizes strap bus width]
    set gateWidth [dict get $sizes strap gate width]

    variable placements 0
    addpath [file join $::root layout leaf]
    cellname create $cell
    load $cell
    snap internal

    # arrays and their rings in local coordinates
    set piece [dict get $leaves ptap_ring_straight length]
    set ringWidth [dict get $leaves ptap_ring_straight width]
    foreach role {pmos_diode nmos_switch} tap {n p} {
        set geometry($role) [arrayGeometry $leaves $sizes $role]
        set inner($role) [ringBox [dict get $geometry($role) box] $tap $piece]
    }

    # floorplan: PMOS above NMOS in each column, the RF bus of the column between them
    set columnWidth 0
    foreach role {pmos_diode nmos_switch} {
        lassign $inner($role) l b r t
        set columnWidth [expr {max($columnWidth, $r - $l + 2 * $ringWidth)}]
    }
    set leftCentre [expr {$padMargin + 1.0 + $columnWidth / 2.0}]
    set rightCentre [expr {$leftCentre + $columnWidth + $columnGap}]
    set width [expr {$rightCentre + $columnWidth / 2.0 + $padMargin + 1.0}]

    lassign $inner(nmos_switch) l b r t
    set nmosRingBottom [expr {$bus - 1.0}]
    set nmosY [expr {$nmosRingBottom + $ringWidth - $b}]
    set nmosTop [expr {$nmosY + $t + $ringWidth}]
    set rfBottom $nmosTop
    set rfTop [expr {$rfBottom + $bus}]
    lassign $inner(pmos_diode) l b r t
    set pmosY [expr {$rfTop + $ringWidth - $b}]
    set pmosTop [expr {$pmosY + $t + $ringWidth}]
    set voutBottom [expr {$pmosTop - 1.0}]
    set voutTop [expr {$voutBottom + $bus}]

    set placed {}
    foreach {name role centre y} [list \
            MP1 pmos_diode $leftCentre $pmosY MP2 pmos_diode $rightCentre $pmosY \
            MN1 nmos_switch $leftCentre $nmosY MN2 nmos_switch $rightCentre $nmosY] {
        lassign $inner($role) l b r t
        set x [grid [expr {$centre - ($l + $r) / 2.0}]]
        set y [grid $y]
        dict set placed $name [list $role $x $y]
    }

    # fingers, stripes, rings and feeds
    foreach name {MP1 MP2 MN1 MN2} {
        lassign [dict get $placed $name] role x y
        set a $geometry($role)
        lassign $inner($role) l b r t nx ny
        set tap [expr {[dict get $a pmos] ? "n" : "p"}]
        set stripesOf [fingers $a $x $y]
        ring $leaves $tap [list [expr {$l + $x}] [expr {$b + $y}] [expr {$r + $x}] [expr {$t + $y}] $nx $ny]
        if {[dict get $a pmos]} {
            feeds $a $stripesOf $x [expr {($rfBottom + $rfTop) / 2.0}] [expr {($voutBottom + $voutTop) / 2.0}]
            tie [expr {$l + $x}] [expr {$r + $x}] [expr {$t + $y}] 1
        } else {
            feeds $a $stripesOf $x [expr {$bus / 2.0}] [expr {($rfBottom + $rfTop) / 2.0}]
            tie [expr {$l + $x}] [expr {$r + $x}] [expr {$b + $y}] -1
        }
        dict set placed $name [list $role $x $y [list [expr {$l + $x - $ringWidth}] [expr {$b + $y - $ringWidth}] [expr {$r + $x + $ringWidth}] [expr {$t + $y + $ringWidth}]]]
    }

    # buses
    set leftEdge [expr {$leftCentre - $columnWidth / 2.0}]
    set rightEdge [expr {$rightCentre + $columnWidth / 2.0}]
    rect metal3 $leftEdge 0 $rightEdge $bus
    rect metal3 $leftEdge $voutBottom $rightEdge $voutTop
    set centre [expr {($leftCentre + $rightCentre) / 2.0}]
    stack $leftEdge 0.3 $rightEdge [expr {$bus - 2.6}] $centre
    stack $leftEdge [expr {$voutBottom + 2.6}] $rightEdge [expr {$voutTop - 0.3}] $centre
    rect metal3 $leftEdge $rfBottom [expr {$leftCentre + $columnWidth / 2.0}] $rfTop
    rect metal3 [expr {$rightCentre - $columnWidth / 2.0}] $rfBottom $rightEdge $rfTop

    # cross-couple gate straps
    set middle [expr {($rfBottom + $rfTop) / 2.0}]
    gateStrap $geometry(nmos_switch) [dict get $placed MN1] left \
        [expr {$middle + 1.0}] [expr {$rightCentre - $columnWidth / 4.0}] $gateWidth
    gateStrap $geometry(nmos_switch) [dict get $placed MN2] right \
        [expr {$middle - 1.0}] [expr {$leftCentre + $columnWidth / 4.0}] $gateWidth

    # pins
    pin RFP metal3 $leftCentre $middle 1
    pin RFN metal3 $rightCentre $middle 2
    pin VOUT metal3 $centre [expr {($voutBottom + $voutTop) / 2.0}] 3
    pin VSS metal3 $centre [expr {$bus / 2.0}] 4

    select top cell
    set instances [llength [instance list children]]
    if {$instances != $placements} {
        error "$placements leaves were placed, but $cell holds $instances"
    }
    return $cell
}

# The gate bar of every NMOS row is joined on Metal2 at the row's outer end, carried out of
# the ring, raised to Metal4 and taken to the opposite input's bus.
proc tile::gateStrap {array placement side height target width} {
    variable stripeOverhang
    variable gateBar
    variable columnHalf
    variable padMargin
    lassign $placement role x y ringBox
    dict with array {}
    lassign $ringBox rl rb rr rt
    set half [expr {$width / 2.0}]

    if {$side eq "left"} {
        set inner [expr {$x + [lindex $columns 0] - $columnHalf - 0.8}]
        set outer [expr {$rl - $padMargin}]
        set joinX1 [expr {$inner - 0.4}]
        set joinX2 $inner
    } else {
        set inner [expr {$x + [lindex $columns 1] + $columnHalf + 0.8}]
        set outer [expr {$rr + $padMargin}]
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

# command: SIZES and GDS from the environment, the .mag hierarchy saved beside the GDS
if {[catch {
    set cell [tile::build $env(SIZES)]
    select top cell
    file mkdir [file dirname $env(GDS)]
    gds write [file normalize $env(GDS)]

    # saving under a path renames the cell, so the .mag is written after the GDS
    if {[info exists env(MAG)]} {
        file mkdir $env(MAG)
        save [file join $env(MAG) $cell]
    }
} message]} {
    puts stderr "tile: $message"
    puts stderr $::errorInfo
    exit 1
}
puts "tile: $cell -> $env(GDS)"
quit -noprompt
