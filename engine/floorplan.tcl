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

    # Limiter blocks: the width of their rails, lanes and shunt feeds, the longest row of the
    # shunt, its stripes, the gap around a block and the p-well that keeps two n-wells of
    # different nets apart (NW.b1). A limiter's nets carry its prefix, l plus its name.
    variable limiterStrap 4.0
    variable shuntRow 16.0
    variable shuntStripes {4 2.4}
    variable limiterGap 2.0
    variable wellGap 1.8
    variable wireWidth 0.3
    variable trackWidth 0.5

    # how the bars of each kind of array meet its stripes
    variable hookups {pmos_diode diode nmos_switch gate limiter_shunt gate}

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
    variable hookups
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

    lassign [stripeSpan $pmos [dict get $hookups $role]] span first bars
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
    dict set array bars $bars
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

# Stripes cover the columns, and in the diode-connected PMOS also the gate and tie bars at
# VOUT. Where the gate is driven, the top stripe stops 0.32 um short of the gate bar, whose
# Metal2 carries the gate, and a PMOS well tie joins the first stripe, a source stripe.
# Returns the span of the stripes across a row, the net of the first stripe and the bars
# that the stripes of each net take a via1 on.
proc floorplan::stripeSpan {pmos hookup} {
    variable column
    variable gateBar
    variable tieBar
    if {$pmos && $hookup eq "diode"} {
        return [list [list [lindex $tieBar 0] [lindex $gateBar 1]] drain {gateBar drain tieBar drain}]
    }
    set top [expr {[lindex $column 1] - 0.08}]
    if {$pmos} {
        return [list [list [lindex $tieBar 0] $top] source {tieBar source}]
    }
    return [list [list [lindex $column 0] $top] source {}]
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

    # limiters beside the bridge
    if {[dict exists $sizes limiter]} {
        lassign [placeLimiters $plan $sizes $leaves [dict create leftEdge $leftEdge rightEdge $rightEdge \
            bus $bus rfBottom $rfBottom rfTop $rfTop voutTop $voutTop]] limiters straps
        dict set plan limiters $limiters
        dict set plan straps $straps
    }

    dict set plan bbox [bbox $plan]
    return $plan
}

# the fewest rows of a shunt that keep each row within the longest row
proc floorplan::shuntRows {fingers pitch} {
    variable shuntRow
    for {set rows 1} {$rows <= $fingers} {incr rows} {
        if {$fingers % $rows == 0 && $fingers / $rows * $pitch <= $shuntRow + 1e-9} {
            return $rows
        }
    }
    error "floorplan: a shunt of $fingers fingers has no row within $shuntRow um"
}

# a Metal2 wire of the wire width between two points on a vertical or horizontal line, with
# half a wire width beyond each end
proc floorplan::wire {x1 y1 x2 y2 {width ""}} {
    variable wireWidth
    if {$width eq ""} {
        set width $wireWidth
    }
    set half [expr {$width / 2.0}]
    return [list metal2 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
}

proc floorplan::cut {layer x y} {
    return [list $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
}

# One limiter in its own coordinates: the ground rail along the bottom, the rail of its high
# side along the top, the shunt array in its n+ ring at the lower left, the sense leaf to its
# right, and above them the resistor chain and the stack. The shunt's gate and the sense
# drain meet the resistor chain on the lower Metal2 track, the sense gate meets the stack on
# the upper one; the sense leaf is mirrored so that the two tracks never cross.
proc floorplan::limiterBlock {leaves limiter prefix} {
    variable limiterStrap
    variable shuntStripes
    variable feedGap
    variable columnHalf
    variable gateBar
    variable stripeOverhang
    variable wellGap
    variable trackWidth

    set s $limiterStrap
    set stackCount [dict get $limiter stack]
    set segments [dict get $limiter segments]
    set fingers [dict get $limiter shunt]
    set finger [dict get $leaves pmos_finger]
    set stack [dict get $leaves limiter_stack]
    set sense [dict get $leaves limiter_sense]
    set resistor [dict get $leaves limiter_resistor]
    set rects {}
    set labels {}

    # shunt array, its feeds as wide as the row allows up to the strap
    set pitch [dict get $finger pitch]
    set rows [shuntRows $fingers $pitch]
    set perRow [expr {$fingers / $rows}]
    set feed [expr {min($s, floor(($perRow * $pitch - $feedGap) / 2.0 * 10) / 10.0)}]
    if {$feed < 0.5} {
        error "floorplan: limiter [string range $prefix 1 end-1]: a row of $perRow shunt fingers leaves no room for its feeds"
    }
    lassign $shuntStripes stripes stripe
    set sizes [dict create transistor [dict create limiter_shunt [dict create \
        model [dict get $finger device] leaf pmos_finger width [dict get $finger width] \
        length [dict get $finger length] fingers $fingers rows $rows stripes $stripes stripe $stripe feed $feed]]]
    set shape [arrayGeometry $leaves $sizes limiter_shunt]

    # its ring, the tap 1 um into the ground rail
    set piece [dict get $leaves ntap_ring_straight length]
    set ringWidth [dict get $leaves ntap_ring_straight width]
    set margin [ringMargin $leaves n]
    lassign [ringBox [dict get $shape box] n $piece] l b r t nx ny
    set ax [grid [expr {$margin + $ringWidth - $l}]]
    set ay [grid [expr {$s - 1.0 + $ringWidth - $b}]]
    lassign [lmap value [list [expr {$l + $ax}] [expr {$b + $ay}] [expr {$r + $ax}] [expr {$t + $ay}]] {grid $value}] l b r t
    set ring [dict create tap n straight ntap_ring_straight corner ntap_ring_corner piece $piece width $ringWidth \
        inner [list $l $b $r $t $nx $ny] \
        outer [list [expr {$l - $ringWidth}] [expr {$b - $ringWidth}] [expr {$r + $ringWidth}] [expr {$t + $ringWidth}]] \
        margin $margin]
    set shuntRight [expr {$r + $ringWidth + $margin}]
    set xm [expr {$ax + [dict get $shape middle]}]
    set sourceFeed [list [expr {$xm - $feedGap / 2 - $feed}] [expr {$xm - $feedGap / 2}]]

    # the shunt gate bars join right of the rows and rise out of the ring
    set join [expr {$ax + [lindex [dict get $shape columns] 1] + $columnHalf + 0.8}]
    set joinMiddle [expr {$join + 0.2}]

    # Metal2 tracks above the ring's tie to the source feed
    set shuntTrack [expr {$t + 1.6 + 0.4 + $trackWidth / 2.0}]
    set gateTrack [expr {$shuntTrack + $trackWidth + 0.4}]
    set upper [expr {$gateTrack + $trackWidth / 2.0 + 1.0}]

    # resistor chain, node k between segments k and k + 1, each joined at the far end
    set resistorPitch [dict get $resistor pitch]
    lassign [dict get $resistor bbox] rx1 ry1 rx2 ry2
    lassign [dict get $resistor top] topX topY
    lassign [dict get $resistor bottom] bottomX bottomY
    set rx [expr {0.5 - $rx1}]
    set ry [expr {$upper - $ry1}]
    set leafList {}
    for {set i 0} {$i < $segments} {incr i} {
        lappend leafList [list limiter_resistor 0 [expr {$rx + $i * $resistorPitch}] $ry]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set y [expr {$i % 2 == 0 ? $ry + $bottomY : $ry + $topY}]
        set x1 [expr {$rx + $i * $resistorPitch + $bottomX}]
        set x2 [expr {$x1 + $resistorPitch}]
        lappend rects [list metal1 [expr {$x1 - 0.23}] [expr {$y - 0.13}] [expr {$x2 + 0.23}] [expr {$y + 0.13}]]
    }
    set highX [expr {$rx + $topX}]
    set highY [expr {$ry + $topY}]
    set endX [expr {$rx + ($segments - 1) * $resistorPitch + $topX}]
    set endY [expr {$segments % 2 == 1 ? $ry + $bottomY : $ry + $topY}]
    set resistorRight [expr {$rx + ($segments - 1) * $resistorPitch + $rx2}]

    # sense leaf mirrored, right of the shunt and clear of the chain's last drop
    lassign [dict get $sense ring] sx1 sy1 sx2 sy2
    lassign [dict get $sense gate] senseGateX senseGateY
    lassign [dict get $sense shunt] senseShuntX senseShuntY
    set sx [expr {max($shuntRight + 1.0 + $sx2, $endX + 1.0 + $senseShuntX)}]
    set sy [expr {$s - 1.0 - $sy1}]
    lappend leafList [list limiter_sense h $sx $sy]
    set senseTie [list [expr {$sx - $sx2 + $ringWidth}] [expr {$sx - $sx1 - $ringWidth}] [expr {$sy + $sy1 + $ringWidth}] -1]
    set senseRight [expr {$sx - $sx1}]
    set gateRiser $sx
    set shuntRiser [expr {$sx - $senseShuntX}]

    # stack devices from the top down, the last drain dropping to the gate track
    lassign [dict get $stack bbox] tx1 ty1 tx2 ty2
    lassign [dict get $stack source] sourceX sourceY
    lassign [dict get $stack drain] drainX drainY
    set stackPitch [expr {$ty2 - $ty1 + $wellGap}]
    set tx [expr {max($gateRiser + 0.8 - $drainX, $resistorRight + 1.0 - $tx1)}]
    set bottomStack [expr {$upper - $ty1}]
    set ty [expr {$bottomStack + ($stackCount - 1) * $stackPitch}]
    for {set k 0} {$k < $stackCount} {incr k} {
        lappend leafList [list limiter_stack 0 $tx [expr {$ty - $k * $stackPitch}]]
    }
    set gateDrop [expr {$tx + $drainX}]

    # high rail over the chain and the stack
    set railBottom [grid [expr {max($ry + $ry2, $ty + $ty2) + 1.0}]]
    set railMiddle [expr {$railBottom + $s / 2.0}]
    set height [grid [expr {$railBottom + $s}]]
    set width [grid [expr {max($shuntRight, $senseRight, $tx + $tx2, $resistorRight)}]]

    # high side: the first segment and the first stack device rise to the rail
    foreach {x y} [list $highX $highY [expr {$tx + $sourceX}] [expr {$ty + $sourceY}]] {
        lappend rects [cut via1 $x $y] [wire $x $y $x $railMiddle] [cut via2 $x $railMiddle]
    }

    # stack links, each labelled
    for {set k 0} {$k < $stackCount - 1} {incr k} {
        set x [expr {$tx + $drainX}]
        set y1 [expr {$ty - $k * $stackPitch + $drainY}]
        set y2 [expr {$ty - ($k + 1) * $stackPitch + $sourceY}]
        set link [wire $x $y1 $x $y2]
        lappend rects [cut via1 $x $y1] $link [cut via1 $x $y2]
        lappend labels [list ${prefix}stack[expr {$k + 1}] {*}$link]
    }

    # gate: the last stack drain and the sense gate on the upper track
    set lastDrain [expr {$bottomStack + $drainY}]
    set senseGate [expr {$sy + $senseGateY}]
    set gateWire [wire $gateRiser $gateTrack $gateDrop $gateTrack $trackWidth]
    lappend rects [cut via1 $gateDrop $lastDrain] [wire $gateDrop $lastDrain $gateDrop $gateTrack] \
        [cut via1 $gateRiser $senseGate] [wire $gateRiser $senseGate $gateRiser $gateTrack] $gateWire
    lappend labels [list ${prefix}gate {*}$gateWire]

    # shunt node: the chain's end, the shunt gate join and the sense drain on the lower track
    set senseShunt [expr {$sy + $senseShuntY}]
    set shuntWire [wire [expr {min($joinMiddle, $endX)}] $shuntTrack $shuntRiser $shuntTrack $trackWidth]
    set lowBar [expr {$ay + [lindex $gateBar 0]}]
    lappend rects [cut via1 $endX $endY] [wire $endX $endY $endX $shuntTrack] \
        [list metal2 $join $lowBar [expr {$join + 0.4}] [expr {$shuntTrack + $trackWidth / 2.0}]] \
        [cut via1 $shuntRiser $senseShunt] [wire $shuntRiser $senseShunt $shuntRiser $shuntTrack] $shuntWire
    lappend labels [list ${prefix}shunt {*}$shuntWire]

    # shunt gate bars on Metal2 with a via1 at every column
    set columnLeft [expr {$ax + [lindex [dict get $shape columns] 0] - $stripeOverhang}]
    for {set row 0} {$row < $rows} {incr row} {
        set b1 [expr {$ay + $row * [dict get $shape rowPitch] + [lindex $gateBar 0]}]
        set b2 [expr {$ay + $row * [dict get $shape rowPitch] + [lindex $gateBar 1]}]
        lappend rects [list metal2 $columnLeft $b1 [expr {$join + 0.4}] $b2]
        for {set c 0} {$c <= $perRow} {incr c} {
            lappend rects [cut via1 [expr {$ax + [dict get $shape sourceX] + $c * $pitch}] [expr {($b1 + $b2) / 2.0}]]
        }
    }

    dict set block width $width
    dict set block height $height
    dict set block shunt [dict create geometry $shape x $ax y $ay ring $ring \
        ends [dict create source $railMiddle drain [expr {$s / 2.0}]] \
        tie [list {*}$sourceFeed $t 1]]
    dict set block ties [list $senseTie]
    dict set block leaves $leafList
    dict set block rects $rects
    dict set block labels $labels
    dict set block rails [dict create VSS [list 0.0 0.0 $width $s] HIGH [list 0.0 $railBottom $width $height]]
    dict set block bbox [list 0.0 0.0 $width $height]
    return $block
}

# a limiter block moved by dx, dy
proc floorplan::moveBlock {block dx dy} {
    set move {{box dx dy} {
        lassign $box x1 y1 x2 y2
        list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }}
    set shunt [dict get $block shunt]
    dict set shunt x [expr {[dict get $shunt x] + $dx}]
    dict set shunt y [expr {[dict get $shunt y] + $dy}]
    lassign [dict get $shunt ring inner] l b r t nx ny
    dict set shunt ring inner [list {*}[apply $move [list $l $b $r $t] $dx $dy] $nx $ny]
    dict set shunt ring outer [apply $move [dict get $shunt ring outer] $dx $dy]
    dict set shunt ends source [expr {[dict get $shunt ends source] + $dy}]
    dict set shunt ends drain [expr {[dict get $shunt ends drain] + $dy}]
    lassign [dict get $shunt tie] x1 x2 edge side
    dict set shunt tie [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$edge + $dy}] $side]
    dict set block shunt $shunt
    dict set block ties [lmap tie [dict get $block ties] {
        lassign $tie x1 x2 edge side
        list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$edge + $dy}] $side
    }]
    dict set block leaves [lmap leaf [dict get $block leaves] {
        lassign $leaf name orientation x y
        list $name $orientation [expr {$x + $dx}] [expr {$y + $dy}]
    }]
    dict set block rects [lmap item [dict get $block rects] {
        list [lindex $item 0] {*}[apply $move [lrange $item 1 4] $dx $dy]
    }]
    dict set block labels [lmap item [dict get $block labels] {
        list {*}[lrange $item 0 1] {*}[apply $move [lrange $item 2 5] $dx $dy]
    }]
    dict for {name rail} [dict get $block rails] {
        dict set block rails $name [apply $move $rail $dx $dy]
    }
    dict set block bbox [apply $move [dict get $block bbox] $dx $dy]
    return $block
}

# The limiters of a size table beside the bridge, each with its high side on its rail at the
# top and its ground rail on the VSS bus. The limiter on RFP stands left of the bridge, those
# on RFN and VOUT right of it, the one on VOUT under the VOUT bus. A lane beside the bridge
# carries each RF rail to its bus, and a lane at the outer edge the ground of the one on VOUT.
proc floorplan::placeLimiters {plan sizes leaves edges} {
    variable limiterStrap
    variable limiterGap
    set s $limiterStrap
    set gap $limiterGap
    dict with edges {}
    if {$bus < $s - 1e-6} {
        error "floorplan: the buses of $bus um are narrower than the limiter rails of $s um"
    }

    set ports {dc VOUT rfp RFP rfn RFN}
    dict for {name limiter} [dict get $sizes limiter] {
        if {![dict exists $ports $name]} {
            error "floorplan: limiter $name is not one of [dict keys $ports]"
        }
        if {[dict get $limiter high] ne [dict get $ports $name]} {
            error "floorplan: limiter $name: field high: '[dict get $limiter high]' is not [dict get $ports $name]"
        }
        set block($name) [limiterBlock $leaves $limiter l${name}_]
    }
    lassign [bbox $plan] bx1 by1 bx2 by2
    set straps {}
    set placed {}

    # left column
    if {[info exists block(rfp)]} {
        set laneX2 [expr {$bx1 - $gap}]
        set laneX1 [expr {$laneX2 - $s}]
        set width [dict get $block(rfp) width]
        set height [dict get $block(rfp) height]
        set x0 [grid [expr {$laneX1 - $gap - $width}]]
        set laneBottom [expr {min($height - $s, $rfBottom)}]
        if {$laneBottom < $s + $gap - 1e-6} {
            error "floorplan: limiter rfp: its lane to the RFP bus would meet the VSS rail"
        }
        lappend straps [list metal3 $laneX1 $laneBottom $laneX2 [expr {max($height, $rfTop)}]] \
            [list metal3 [expr {$x0 + $width}] [expr {$height - $s}] $laneX2 $height] \
            [list metal3 $laneX1 $rfBottom $leftEdge $rfTop] \
            [list metal3 $x0 0.0 $leftEdge $s]
        dict set placed rfp [moveBlock $block(rfp) $x0 0.0]
    }

    # right column, the limiter on RFN at the bottom and the one on VOUT at the top
    set right [expr {$bx2 + $gap}]
    set x0 [expr {[info exists block(rfn)] ? $right + $s + $gap : $right}]
    set outer $x0
    set rfnTop 0.0
    if {[info exists block(rfn)]} {
        set width [dict get $block(rfn) width]
        set height [dict get $block(rfn) height]
        set laneBottom [expr {min($height - $s, $rfBottom)}]
        set laneTop [expr {max($height, $rfTop)}]
        if {$laneBottom < $s + $gap - 1e-6} {
            error "floorplan: limiter rfn: its lane to the RFN bus would meet the VSS rail"
        }
        if {$laneTop > $voutTop - $s - $gap + 1e-6} {
            error "floorplan: limiter rfn: its lane to the RFN bus would meet the VOUT rail"
        }
        lappend straps [list metal3 $right $laneBottom [expr {$right + $s}] $laneTop] \
            [list metal3 $right [expr {$height - $s}] $x0 $height] \
            [list metal3 $rightEdge $rfBottom [expr {$right + $s}] $rfTop]
        dict set placed rfn [moveBlock $block(rfn) $x0 0.0]
        set outer [expr {$x0 + $width}]
        set rfnTop $height
    }
    if {[info exists block(dc)]} {
        set width [dict get $block(dc) width]
        set height [dict get $block(dc) height]
        set y0 [grid [expr {$voutTop - $height}]]
        if {$y0 < $rfnTop + $gap - 1e-6 || $y0 < $s + $gap - 1e-6} {
            error "floorplan: limiter dc needs [format %.2f [expr {$height + $rfnTop + $gap}]] um beside the bridge, which is [format %.2f $voutTop] um high"
        }
        set outer [expr {max($outer, $x0 + $width) + $gap}]
        lappend straps [list metal3 $rightEdge [expr {$voutTop - $s}] $x0 $voutTop] \
            [list metal3 $outer 0.0 [expr {$outer + $s}] [expr {$y0 + $s}]] \
            [list metal3 [expr {$x0 + $width}] $y0 $outer [expr {$y0 + $s}]]
        dict set placed dc [moveBlock $block(dc) $x0 $y0]
        set outer [expr {$outer + $s}]
    }
    if {$outer > $right} {
        lappend straps [list metal3 $rightEdge 0.0 $outer $s]
    }
    return [list $placed $straps]
}

# A cell of one limiter alone, its rails the ports HIGH and VSS, for signing the limiter off
# apart from the rectifier.
proc floorplan::limiterCell {leaves limiter prefix cell} {
    variable rules
    set block [limiterBlock $leaves $limiter $prefix]
    dict set plan cell $cell
    foreach name $rules {
        dict set plan rules $name [set [namespace current]::$name]
    }
    dict set plan limiters [dict create [string trimright [string range $prefix 1 end] _] $block]
    dict set plan straps {}
    lassign [dict get $block rails HIGH] x1 y1 x2 y2
    dict set plan pins HIGH [list metal3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 1]
    lassign [dict get $block rails VSS] x1 y1 x2 y2
    dict set plan pins VSS [list metal3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] 2]
    dict set plan bbox [dict get $block bbox]
    return $plan
}

# the union of everything the drawing puts down, in um
proc floorplan::bbox {plan} {
    set boxes [dict values [dict get $plan buses]]
    if {[dict exists $plan limiters]} {
        dict for {name block} [dict get $plan limiters] {
            lappend boxes [dict get $block bbox]
        }
        foreach strap [dict get $plan straps] {
            lappend boxes [lrange $strap 1 4]
        }
    }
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
        if {$key in {arrays buses stacks gateStraps pins limiters}} {
            lappend lines "    $key \{"
            dict for {name entry} $value {
                lappend lines "        [list $name $entry]"
            }
            lappend lines "    \}"
        } elseif {$key eq "straps"} {
            lappend lines "    $key \{"
            foreach entry $value {
                lappend lines "        [list $entry]"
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
