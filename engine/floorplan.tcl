namespace eval floorplan {
    variable here [file dirname [file normalize [info script]]]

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

    # half the length of Metal3 at the pin that the stacked buses leave without via3 and via4
    variable stackWindow 1.0

    # what the drawing reads besides the plan's own coordinates
    variable rules {column columnHalf gateBar tieBar stripeOverhang viaInset feedGap padMargin stackWindow}

    # the four arrays by column, with the port that each feed runs to
    variable bridge {
        MP1 {role pmos_diode  column left  source RFP drain VOUT}
        MP2 {role pmos_diode  column right source RFN drain VOUT}
        MN1 {role nmos_switch column left  source VSS drain RFP}
        MN2 {role nmos_switch column right source VSS drain RFN}
    }
}
source [file join $floorplan::here leaf_table.tcl]
source [file join $floorplan::here sizes.tcl]

proc floorplan::grid {value} {
    return [expr {round($value * 100) / 100.0}]
}

# geometry of one transistor array in its own coordinates, finger 0 of row 0 at the origin
proc floorplan::arrayGeometry {leaves sizes role} {
    variable feedGap
    variable rowGap
    variable stripeGap

    set size [dict get $sizes transistor $role]
    set leafName [dict get $size leaf]
    if {![dict exists $leaves $leafName]} {
        error "floorplan: transistor $role: leaf $leafName is not in the leaf table"
    }
    set leaf [dict get $leaves $leafName]
    foreach field {width length} {
        if {abs([dict get $leaf $field] - [dict get $size $field]) > 1e-6} {
            error "floorplan: transistor $role: field $field [dict get $size $field] differs from leaf $leafName ([dict get $leaf $field])"
        }
    }
    if {[dict get $leaf device] ne [dict get $size model]} {
        error "floorplan: transistor $role: field model [dict get $size model] differs from leaf $leafName ([dict get $leaf device])"
    }

    set rows [dict get $size rows]
    set perRow [expr {[dict get $size fingers] / $rows}]
    set pitch [dict get $leaf pitch]
    set sourceX [lindex [dict get $leaf source] 0]
    set drainX [lindex [dict get $leaf drain] 0]
    lassign [dict get $leaf bbox] bx1 by1 bx2 by2
    set rowPitch [expr {$by2 - $by1 + [dict get $rowGap $leafName]}]
    set pmos [expr {[dict get $leaf device] eq "sg13_hv_pmos"}]

    lassign [stripeSpan $pmos] span first
    set count [dict get $size stripes]
    set stripe [dict get $size stripe]
    set gap [expr {([lindex $span 1] - [lindex $span 0] - $count * $stripe) / ($count - 1)}]
    if {$gap < $stripeGap} {
        error "floorplan: transistor $role: $count stripes of $stripe um leave [format %.3f $gap] um between them, less than $stripeGap"
    }

    set lastColumn [expr {$sourceX + $perRow * $pitch}]
    set middle [expr {($sourceX + $lastColumn) / 2.0}]
    set feed [dict get $size feed]
    if {2 * $feed + $feedGap > $lastColumn - $sourceX} {
        error "floorplan: transistor $role: field feed: two feeds of $feed um do not fit a row of [format %.2f [expr {$lastColumn - $sourceX}]] um"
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

# Stripes cover the columns, and in the PMOS also the gate and tie bars at VOUT. In the NMOS
# the top stripe stops 0.32 um short of the gate bar, whose Metal2 carries the gate. Returns
# the span of the stripes across a row and the net of the first stripe.
proc floorplan::stripeSpan {pmos} {
    variable column
    variable gateBar
    variable tieBar
    if {$pmos} {
        return [list [list [lindex $tieBar 0] [lindex $gateBar 1]] drain]
    }
    return [list [list [lindex $column 0] [expr {[lindex $column 1] - 0.08}]] source]
}

# the ring's tap inner edge around an array box, in whole straight pieces
proc floorplan::ringBox {box tap piece} {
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

# how far a ring's leaves reach beyond the outer edge of its tap, the n-well of an n+ ring
proc floorplan::ringMargin {leaves tap} {
    set margin 0.0
    foreach kind {straight corner} {
        set leaf [dict get $leaves ${tap}tap_ring_$kind]
        set width [dict get $leaf width]
        lassign [dict get $leaf bbox] x1 y1 x2 y2
        set margin [expr {max($margin, -$x1, -$y1, $x2 - [dict get $leaf length], $y2 - $width)}]
    }
    return $margin
}

proc floorplan::plan {sizes leaves} {
    variable columnGap
    variable padMargin
    variable bridge
    variable rules

    set cell [expr {[dict exists $sizes cell] ? [dict get $sizes cell] : ""}]
    set bus [dict get $sizes strap bus width]
    set gateWidth [dict get $sizes strap gate width]

    # arrays and their rings in local coordinates
    set piece [dict get $leaves ptap_ring_straight length]
    set ringWidth [dict get $leaves ptap_ring_straight width]
    foreach role {pmos_diode nmos_switch} tap {n p} {
        set geometry($role) [arrayGeometry $leaves $sizes $role]
        set inner($role) [ringBox [dict get $geometry($role) box] $tap $piece]
    }

    # PMOS above NMOS in each column, the RF bus of the column between them
    set columnWidth 0
    foreach role {pmos_diode nmos_switch} {
        lassign $inner($role) l b r t
        set columnWidth [expr {max($columnWidth, $r - $l + 2 * $ringWidth)}]
    }
    set leftCentre [expr {$padMargin + 1.0 + $columnWidth / 2.0}]
    set rightCentre [expr {$leftCentre + $columnWidth + $columnGap}]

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
    set rfMiddle [expr {($rfBottom + $rfTop) / 2.0}]
    set voutMiddle [expr {($voutBottom + $voutTop) / 2.0}]

    dict set plan cell $cell
    foreach name $rules {
        dict set plan rules $name [set [namespace current]::$name]
    }

    # fingers, rings, feeds and ties of each array
    foreach {name facts} $bridge {
        set role [dict get $facts role]
        set centre [expr {[dict get $facts column] eq "left" ? $leftCentre : $rightCentre}]
        set shape $geometry($role)
        set pmos [dict get $shape pmos]
        lassign $inner($role) l b r t nx ny
        set x [grid [expr {$centre - ($l + $r) / 2.0}]]
        set y [grid [expr {$pmos ? $pmosY : $nmosY}]]
        set tap [expr {$pmos ? "n" : "p"}]
        set straight [dict get $leaves ${tap}tap_ring_straight]
        set ring [dict create tap $tap straight ${tap}tap_ring_straight corner ${tap}tap_ring_corner \
            piece [dict get $straight length] width [dict get $straight width] \
            inner [list [expr {$l + $x}] [expr {$b + $y}] [expr {$r + $x}] [expr {$t + $y}] $nx $ny] \
            outer [list [expr {$l + $x - $ringWidth}] [expr {$b + $y - $ringWidth}] \
                [expr {$r + $x + $ringWidth}] [expr {$t + $y + $ringWidth}]] \
            margin [ringMargin $leaves $tap]]
        if {$pmos} {
            set ends [dict create source $rfMiddle drain $voutMiddle]
            set tie [list [expr {$l + $x}] [expr {$r + $x}] [expr {$t + $y}] 1]
        } else {
            set ends [dict create source [expr {$bus / 2.0}] drain $rfMiddle]
            set tie [list [expr {$l + $x}] [expr {$r + $x}] [expr {$b + $y}] -1]
        }
        dict set plan arrays $name [dict create role $role x $x y $y geometry $shape ring $ring \
            nets [dict create source [dict get $facts source] drain [dict get $facts drain]] \
            ends $ends tie $tie]
    }

    # buses, the output and ground buses doubled on Metal4 and Metal5
    set leftEdge [expr {$leftCentre - $columnWidth / 2.0}]
    set rightEdge [expr {$rightCentre + $columnWidth / 2.0}]
    set centre [expr {($leftCentre + $rightCentre) / 2.0}]
    dict set plan buses VSS [list $leftEdge 0 $rightEdge $bus]
    dict set plan buses VOUT [list $leftEdge $voutBottom $rightEdge $voutTop]
    dict set plan buses RFP [list $leftEdge $rfBottom [expr {$leftCentre + $columnWidth / 2.0}] $rfTop]
    dict set plan buses RFN [list [expr {$rightCentre - $columnWidth / 2.0}] $rfBottom $rightEdge $rfTop]
    dict set plan stacks VSS [list $leftEdge 0.3 $rightEdge [expr {$bus - 2.6}] $centre]
    dict set plan stacks VOUT [list $leftEdge [expr {$voutBottom + 2.6}] $rightEdge [expr {$voutTop - 0.3}] $centre]

    # cross-couple gate straps, each from the outer end of its rows to the opposite RF bus
    foreach {name side height target} [list \
            MN1 left [expr {$rfMiddle + 1.0}] [expr {$rightCentre - $columnWidth / 4.0}] \
            MN2 right [expr {$rfMiddle - 1.0}] [expr {$leftCentre + $columnWidth / 4.0}]] {
        lassign [dict get $plan arrays $name ring outer] rl rb rr rt
        set outer [expr {$side eq "left" ? $rl - $padMargin : $rr + $padMargin}]
        dict set plan gateStraps $name [dict create side $side height $height target $target \
            width $gateWidth outer $outer]
    }

    dict set plan pins RFP [list metal3 $leftCentre $rfMiddle 1]
    dict set plan pins RFN [list metal3 $rightCentre $rfMiddle 2]
    dict set plan pins VOUT [list metal3 $centre $voutMiddle 3]
    dict set plan pins VSS [list metal3 $centre [expr {$bus / 2.0}] 4]

    dict set plan bbox [bbox $plan]
    return $plan
}

# the union of everything the drawing puts down, in um
proc floorplan::bbox {plan} {
    set boxes [dict values [dict get $plan buses]]
    dict for {name array} [dict get $plan arrays] {
        dict with array {}
        set margin [dict get $ring margin]
        lassign [dict get $ring outer] x1 y1 x2 y2
        lappend boxes [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
        lassign [dict get $geometry box] x1 y1 x2 y2
        lappend boxes [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }

    # the gate straps leave the NMOS rings sideways and may reach past the columns
    dict for {name strap} [dict get $plan gateStraps] {
        dict with strap {}
        set array [dict get $plan arrays $name]
        set geometry [dict get $array geometry]
        set half [expr {$width / 2.0}]
        set high [expr {[dict get $array y] + ([dict get $geometry rows] - 1) * [dict get $geometry rowPitch] \
            + [lindex [dict get $plan rules gateBar] 1]}]
        lappend boxes [list [expr {$outer - 0.6}] [expr {$high - 1.2}] [expr {$outer + 0.6}] [expr {$high + 0.6}]]
        lappend boxes [list [expr {$outer - $half}] [expr {$high - 0.2}] [expr {$outer + $half}] [expr {$height + $half}]]
        lappend boxes [list [expr {min($outer, $target) - $half}] [expr {$height - $half}] \
            [expr {max($outer, $target) + $half}] [expr {$height + $half}]]
    }

    lassign [lindex $boxes 0] left bottom right top
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [lmap value [list $left $bottom $right $top] {grid $value}]
}

proc floorplan::area {plan} {
    lassign [dict get $plan bbox] x1 y1 x2 y2
    return [expr {round(($x2 - $x1) * ($y2 - $y1) * 1e4) / 1e4}]
}

# The plan as a Tcl dict literal, one array, bus, strap or pin a line.
proc floorplan::literal {plan} {
    set lines {}
    dict for {key value} $plan {
        if {$key in {arrays buses stacks gateStraps pins}} {
            lappend lines "    $key \{"
            dict for {name entry} $value {
                lappend lines "        [list $name $entry]"
            }
            lappend lines "    \}"
        } else {
            lappend lines "    [list $key $value]"
        }
    }
    return "\{\n[join $lines \n]\n\}"
}

# The text of a Magic script that tiles the cell of a size table. Magic runs it from the
# project's root, as make does, since it sources the tiler by a path relative to the root.
proc floorplan::script {sizesPath} {
    variable here
    set leaves [leaf_table::load [file join [file dirname $here] layout leaf leaves.tcl]]
    set plan [plan [sizes::load $sizesPath] $leaves]
    set lines [list \
        "# generated by engine/floorplan.tcl from $sizesPath, not to be edited" \
        "# Magic runs this from the project's root with GDS and optionally MAG in the environment." \
        "" \
        "set plan [literal $plan]" \
        "" \
        "namespace eval tile \{variable library 1\}" \
        "if \{\[catch \{source layout/tile.tcl\} message\]\} \{" \
        "    puts stderr \"layout script: \$message\"" \
        "    exit 1" \
        "\}" \
        "tile::write \$plan"]
    return "[join $lines \n]\n"
}

# command: tclsh engine/floorplan.tcl SIZES.tcl OUT.layout.tcl writes the layout script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh engine/floorplan.tcl SIZES.tcl OUT.layout.tcl"
        exit 2
    }
    lassign $argv sizesPath out
    if {[catch {
        set text [floorplan::script $sizesPath]
        file mkdir [file dirname $out]
        set channel [open $out w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
