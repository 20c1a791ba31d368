namespace eval straps {
    variable here [file dirname [file normalize [info script]]]

    # the kit's Magic files under libs.tech/magic
    variable extractFile ihp-sg13g2-extract.tech
    variable cifoutFile ihp-sg13g2-cifout.tech
    variable metals {metal2 metal3 metal4 metal5}
    variable kitCache {}

    # cut types by their name in the extract section and their layers in the GDS output
    variable cutTypes {
        contact {resist alldiffcont layer allcont large contlarge}
        via1    {resist via1 layer via1 large via1large}
        via2    {resist via2 layer via2 large via2large}
    }

    # The via1 of a contact column is 0.20 um wide, as tile::fingers draws it, and the
    # diffusion contact of a column is 0.16 by 9.86 um in both finger leaves. The leaf table
    # holds neither.
    variable columnVia 0.20
    variable columnContact {0.16 9.86}

    # terminals of each half period's conduction path
    variable paths {
        "RFP high" {MP1 source MP1 drain MN2 drain MN2 source}
        "RFN high" {MP2 source MP2 drain MN1 drain MN1 source}
    }

    # chooser limits
    variable maxRowLength 100.0
    variable maxAspect 4.0
    variable minStripe 0.5
    variable maxStripes 8

    # Feeds and buses stay below 10 um. Wider Metal3 needs 0.60 um to its neighbours (M3.f),
    # and the two feeds of an array are 0.30 um apart and meet their buses.
    variable maxFeed 9.0
    variable busWidths {4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0 8.5 9.0 9.5}
    variable gateWidth 0.6
}
source [file join $straps::here floorplan.tcl]

proc straps::Positive {value} {
    return [expr {[string is double -strict $value] && $value > 0 && $value < 1e12}]
}

proc straps::ReadFile {path what} {
    if {[catch {open $path} channel]} {
        error "straps: cannot read $path, which holds the $what"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Sheet resistance of each metal and resistance of each via cut in ohm, read from the kit's
# Magic files in folder, by default $PDK_ROOT/ihp-sg13g2/libs.tech/magic. Only the lines
# that hold for the default extraction style, variant (), are taken, as signoff extract
# uses that style.
proc straps::kit {{folder ""}} {
    variable extractFile
    variable cifoutFile
    variable metals
    variable cutTypes
    global env

    if {$folder eq ""} {
        set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
        set folder [file join $pdk ihp-sg13g2 libs.tech magic]
    }
    set path [file join $folder $extractFile]
    set text [ReadFile $path "sheet and via resistances"]

    # the extract section, and in it the lines of the typical variant
    set inside 0
    set typical 1
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {!$inside} {
            set inside [expr {$line eq "extract"}]
            continue
        }
        if {$line eq "end"} break
        if {[regexp {^variants\s+(.*)$} $line -> list]} {
            set typical [expr {$list eq "*" || "()" in [split [string map {" " ""} $list] ,]}]
            continue
        }
        if {!$typical} continue
        if {[regexp {^resist\s+\(allm(\d)\)/metal(\d)\s+(\S+)} $line -> layer plane value]} {
            set key metal$layer
        } elseif {![regexp {^contact\s+(\S+)\s+(\S+)} $line -> key value]} {
            continue
        }
        if {[dict exists $found $key]} {
            error "straps: $path:$number: the typical resistance of $key is given twice"
        }
        if {![Positive $value]} {
            error "straps: $path:$number: the typical resistance of $key is '$value', not a positive number of milliohms"
        }
        dict set found $key [expr {$value / 1000.0}]
    }
    if {!$inside} {
        error "straps: $path has no extract section"
    }
    set kit {}
    foreach metal $metals {
        if {![dict exists $found $metal]} {
            error "straps: $path gives no typical sheet resistance of $metal (resist (allm[string index $metal end])/$metal)"
        }
        dict set kit sheet $metal [dict get $found $metal]
    }
    dict for {cut facts} $cutTypes {
        set type [dict get $facts resist]
        if {![dict exists $found $type]} {
            error "straps: $path gives no typical resistance of a $type cut (contact $type)"
        }
        dict set kit via $cut [dict get $found $type]
    }

    set path [file join $folder $cifoutFile]
    dict set kit cut [Cuts $path [ReadFile $path "via cut sizes"]]
    dict set kit files [list [file join $folder $extractFile] $path]
    return $kit
}

# Cut size, spacing and border of each via in um from the GDS output style, with the wider
# spacing of large arrays and the width from which an array counts as large.
proc straps::Cuts {path text} {
    variable cutTypes

    # the gdsii style, as layer blocks of operations
    set style ""
    set scale ""
    set blocks {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^style\s+(\S+)} $line -> style]} continue
        if {$style ne "gdsii"} continue
        if {[regexp {^scalefactor\s+(\S+)\s*(\S*)} $line -> factor unit]} {
            if {$unit ne "nanometers"} {
                error "straps: $path:$number: the gdsii style is scaled in '$unit', not nanometers"
            }
            set scale 0.001
        } elseif {[regexp {^(?:temp)?layer\s+(\S+)\s+(\S+)} $line -> name source]} {
            lappend blocks [list $name $source {}]
        } elseif {[llength $blocks]} {
            set last [lindex $blocks end]
            lset blocks end 2 [list {*}[lindex $last 2] [list $number {*}$line]]
        }
    }
    if {$scale eq ""} {
        error "straps: $path has no gdsii style with a scalefactor in nanometers"
    }

    set cuts {}
    dict for {via facts} $cutTypes {
        set layer [dict get $facts layer]
        set large [dict get $facts large]
        foreach block $blocks {
            lassign $block name source operations
            if {$source ne $layer} continue
            set grid ""
            set kind ""
            foreach operation $operations {
                set number [lindex $operation 0]
                set words [lrange $operation 1 end]
                switch -- [lindex $words 0] {
                    squares-grid {
                        set grid [lrange $words 1 end]
                        set gridLine $number
                    }
                    and-not { if {[lindex $words 1] eq $large} { set kind small } }
                    and { if {[lindex $words 1] eq $large} { set kind large } }
                    shrink {
                        if {$name eq $large} {
                            set value [lindex $words 1]
                            if {![Positive $value]} {
                                error "straps: $path:$number: $large shrinks by '$value'"
                            }
                            dict set cuts $via largeWidth [expr {2 * $value * $scale}]
                        }
                    }
                }
            }
            if {$grid eq "" || $kind eq ""} continue
            lassign $grid border size space
            set valid [expr {[llength $grid] == 3}]
            foreach value $grid {
                if {![string is double -strict $value] || !($value >= 0 && $value < 1e6)} {
                    set valid 0
                }
            }
            if {!$valid || $size <= 0 || $space <= 0} {
                error "straps: $path:$gridLine: squares-grid of $layer reads '$grid', not border, size and spacing"
            }
            if {$kind eq "small"} {
                dict set cuts $via border [expr {$border * $scale}]
                dict set cuts $via size [expr {$size * $scale}]
                dict set cuts $via space [expr {$space * $scale}]
            } else {
                dict set cuts $via largeSpace [expr {$space * $scale}]
            }
        }
        foreach field {size space largeSpace largeWidth} what {
            "cut size" "cut spacing" "large-array spacing" "large-array width"
        } {
            if {![dict exists $cuts $via $field]} {
                error "straps: $path gives no $what of $layer in its gdsii style"
            }
        }
    }
    return $cuts
}

# the number of cuts that the GDS output puts in a via rectangle of w by h um
proc straps::cuts {kit via w h} {
    dict with kit cut $via {}
    set spacing [expr {$w > $largeWidth && $h > $largeWidth ? $largeSpace : $space}]
    set pitch [expr {$size + $spacing}]
    set nx [expr {int(floor(($w - 2 * $border + $spacing) / $pitch + 1e-6))}]
    set ny [expr {int(floor(($h - 2 * $border + $spacing) / $pitch + 1e-6))}]
    return [expr {max($nx, 0) * max($ny, 0)}]
}

proc straps::grid {value} {
    return [floorplan::grid $value]
}

# Resistance in ohm from one terminal of an array to its port, for an equal share of the
# current in every finger: the diffusion contacts of the columns, via1 from the columns to
# the stripes, the stripes fed at the middle, via2 to the feed, the feed to its bus and the
# bus to the pin.
proc straps::terminal {plan kit name net} {
    variable columnVia
    variable columnContact
    set array [dict get $plan arrays $name]
    set geometry [dict get $array geometry]
    set x0 [dict get $array x]
    set y0 [dict get $array y]
    set port [dict get $array nets $net]
    set end [dict get $array ends $net]
    set rules [dict get $plan rules]
    set inset [dict get $rules viaInset]
    lassign [dict get $rules column] column0 column1
    set sheet2 [dict get $kit sheet metal2]
    set sheet3 [dict get $kit sheet metal3]
    dict with geometry {}

    # stripes of the net in every row, as drawn
    set other [expr {$first eq "source" ? "drain" : "source"}]
    set bars {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $rowPitch}]
        for {set k 0} {$k < $stripes} {incr k} {
            if {($k % 2 == 0 ? $first : $other) ne $net} continue
            set s1 [expr {$y + [lindex $span 0] + $k * $stripeStep}]
            lappend bars [list $y [grid $s1] [grid [expr {$s1 + $stripe}]]]
        }
    }
    set count [llength $bars]

    # via1, one in each stripe of the net at each of its contact columns
    set columnCount [expr {$net eq "source" ? $perRow / 2 + 1 : ($perRow + 1) / 2}]
    set via1 0
    foreach bar $bars {
        lassign $bar y s1 s2
        set height [expr {min($s2, $y + $column1) - max($s1, $y + $column0) - 2 * $inset}]
        if {$height >= 0.2 - 1e-6} {
            incr via1 [expr {$columnCount * [cuts $kit via1 $columnVia $height]}]
        }
    }

    # the feed beside the middle of the rows
    set gap [dict get $rules feedGap]
    set xm [expr {$x0 + $middle}]
    if {$net eq "source"} {
        set f1 [expr {$xm - $gap / 2 - $feed}]
    } else {
        set f1 [expr {$xm + $gap / 2}]
    }
    set f1 [grid $f1]
    set f2 [grid [expr {$f1 + $feed}]]

    # Each stripe draws its current evenly between the outer columns, and the part on each
    # side of the feed is fed from one end, a third of its end-to-end resistance.
    set left [expr {$f1 - ($x0 + [lindex $columns 0])}]
    set right [expr {($x0 + [lindex $columns 1]) - $f2}]
    set length [expr {[lindex $columns 1] - [lindex $columns 0]}]
    set perStripe [expr {$sheet2 / $stripe * (pow($left, 3) + pow($right, 3)) / (3 * $length * $length)}]

    # via2 from the feed to each stripe
    set via2 0
    foreach bar $bars {
        lassign $bar y s1 s2
        incr via2 [cuts $kit via2 [expr {$f2 - $f1 - 2 * $inset}] [expr {$s2 - $s1 - 2 * $inset}]]
    }

    # the feed from the edge of its bus, each stripe taking its share on the way
    lassign [dict get $plan buses $port] bx1 by1 bx2 by2
    set centres [lmap bar $bars {expr {([lindex $bar 1] + [lindex $bar 2]) / 2.0}}]
    set above [expr {[lindex $centres 0] > $end}]
    set edge [expr {$above ? $by2 : $by1}]
    set distances [lsort -real [lmap centre $centres {expr {max(0.0, abs($centre - $edge))}}]]
    set feedLength 0.0
    set previous 0.0
    set k 0
    foreach distance $distances {
        set share [expr {double($count - $k) / $count}]
        set feedLength [expr {$feedLength + ($distance - $previous) * $share * $share}]
        set previous $distance
        incr k
    }

    # the bus from the feed to the pin, Metal3 alone in the window at the pin of a stack
    lassign [dict get $plan pins $port] layer px py
    set dx [expr {abs(($f1 + $f2) / 2.0 - $px)}]
    set height [expr {$by2 - $by1}]
    if {[dict exists $plan stacks $port]} {
        lassign [dict get $plan stacks $port] sx1 sy1 sx2 sy2 pin
        set window [expr {min($dx, [dict get $rules stackWindow])}]
        set stackHeight [expr {$sy2 - $sy1}]
        set conductance [expr {$height / $sheet3 + $stackHeight / [dict get $kit sheet metal4] \
            + $stackHeight / [dict get $kit sheet metal5]}]
        set bus [expr {$sheet3 * $window / $height + ($dx - $window) / $conductance}]
    } else {
        set bus [expr {$sheet3 * $dx / $height}]
    }

    # the diffusion contacts of the net's columns
    set contacts [expr {$rows * $columnCount * [cuts $kit contact {*}$columnContact]}]

    if {$via1 == 0 || $via2 == 0} {
        error "straps: $name $net: the stripes take [expr {$via1 == 0 ? "no via1" : "no via2"}]"
    }
    set parts [dict create \
        contacts [expr {[dict get $kit via contact] / $contacts}] \
        via1 [expr {[dict get $kit via via1] / $via1}] \
        stripes [expr {$perStripe / $count}] \
        via2 [expr {[dict get $kit via via2] / $via2}] \
        feed [expr {$sheet3 / $feed * $feedLength}] \
        bus $bus]
    set total 0.0
    foreach value [dict values $parts] {
        set total [expr {$total + $value}]
    }
    return [dict create port $port ohm $total parts $parts \
        cuts [dict create contact $contacts via1 $via1 via2 $via2]]
}

# Every terminal of the four arrays, the two conduction paths, the worse path in ohm and its
# name as worsePath.
proc straps::path {plan {kit ""}} {
    variable paths
    if {$kit eq ""} {
        set kit [defaultKit]
    }
    set result {}
    foreach name {MP1 MP2 MN1 MN2} {
        foreach net {source drain} {
            dict set result terminals $name $net [terminal $plan $kit $name $net]
        }
    }
    set worse {}
    dict for {path terminals} $paths {
        set sum 0.0
        foreach {name net} $terminals {
            set sum [expr {$sum + [dict get $result terminals $name $net ohm]}]
        }
        dict set result paths $path $sum
        if {$worse eq "" || $sum > [lindex $worse 1]} {
            set worse [list $path $sum]
        }
    }
    dict set result worse [lindex $worse 1]
    dict set result worsePath [lindex $worse 0]
    return $result
}

proc straps::defaultKit {} {
    variable kitCache
    if {$kitCache eq ""} {
        set kitCache [kit]
    }
    return $kitCache
}

# the finger leaf of a transistor of the size table
proc straps::leaf {role leaves} {
    set model [dict get $sizes::transistors $role]
    set found {}
    dict for {name body} $leaves {
        if {[dict get $body kind] eq "finger" && [dict get $body device] eq $model} {
            lappend found $name
        }
    }
    if {[llength $found] != 1} {
        error "straps: the leaf table holds [llength $found] finger leaves of $model, not one"
    }
    return [lindex $found 0]
}

# The row counts into which count fingers divide, each row at least two fingers and at
# most maxRowLength long, each array within maxAspect of square.
proc straps::rowChoices {role count leaves} {
    variable maxRowLength
    variable maxAspect
    set leafName [leaf $role $leaves]
    set body [dict get $leaves $leafName]
    set pitch [dict get $body pitch]
    lassign [dict get $body bbox] x1 y1 x2 y2
    set rowPitch [expr {$y2 - $y1 + [dict get $floorplan::rowGap $leafName]}]
    set choices {}
    for {set rows 1} {$rows <= $count / 2} {incr rows} {
        if {$count % $rows} continue
        set width [expr {$count / $rows * $pitch}]
        set height [expr {$rows * $rowPitch}]
        if {$width <= $maxRowLength && $width <= $maxAspect * $height && $height <= $maxAspect * $width} {
            lappend choices $rows
        }
    }
    return $choices
}

# numbers of a size table in the form a designer writes them
proc straps::Number {value} {
    set text [string trimright [format %.2f $value] 0]
    return [expr {[string index $text end] eq "." ? "${text}0" : $text}]
}

# The widest stripes that a count of stripes leaves 0.30 um apart, on a 0.05 um grid. The
# width is stepped down until the floorplan's own test of the gap passes, since a gap of
# exactly 0.30 um can come out a rounding error short.
proc straps::stripeWidth {role count} {
    lassign [lindex [floorplan::stripeSpan [expr {$role eq "pmos_diode"}] [dict get $floorplan::hookups $role]] 0] s1 s2
    set width [expr {($s2 - $s1 - $floorplan::stripeGap * ($count - 1)) / $count}]
    set width [expr {floor($width / 0.05 + 1e-6) * 0.05}]
    while {($s2 - $s1 - $count * [Number $width]) / ($count - 1) < $floorplan::stripeGap} {
        set width [expr {$width - 0.05}]
    }
    return $width
}

# the widest feed that fits a row twice, on a 0.1 um grid, tested as the floorplan tests it
proc straps::feedWidth {role perRow leaves} {
    variable maxFeed
    set body [dict get $leaves [leaf $role $leaves]]
    set sourceX [lindex [dict get $body source] 0]
    set length [expr {$sourceX + $perRow * [dict get $body pitch] - $sourceX}]
    set feed [expr {min($maxFeed, floor(($length - $floorplan::feedGap) / 0.2 + 1e-6) * 0.1)}]
    while {2 * [Number $feed] + $floorplan::feedGap > $length} {
        set feed [expr {$feed - 0.1}]
    }
    return $feed
}

proc straps::Entry {role leaves fingers rows stripes stripe feed} {
    set leafName [leaf $role $leaves]
    set body [dict get $leaves $leafName]
    return [dict create model [dict get $body device] leaf $leafName width [dict get $body width] \
        length [dict get $body length] fingers $fingers rows $rows stripes $stripes \
        stripe [Number $stripe] feed [Number $feed]]
}

# the stripes of one array that give its terminals the least resistance, others as given
proc straps::bestStripes {sizes role leaves kit} {
    variable maxStripes
    variable minStripe
    set names [expr {$role eq "pmos_diode" ? {MP1 MP2} : {MN1 MN2}}]
    set best {}
    for {set count 2} {$count <= $maxStripes} {incr count} {
        set width [stripeWidth $role $count]
        if {$width < $minStripe} break
        set entry [dict get $sizes transistor $role]
        dict set entry stripes $count
        dict set entry stripe [Number $width]
        dict set sizes transistor $role $entry
        set plan [floorplan::plan $sizes $leaves]
        set worst 0.0
        foreach name $names {
            set sum 0.0
            foreach net {source drain} {
                set sum [expr {$sum + [dict get [terminal $plan $kit $name $net] ohm]}]
            }
            set worst [expr {max($worst, $sum)}]
        }
        if {$best eq "" || $worst < [lindex $best 0]} {
            set best [list $worst $entry]
        }
    }
    return [lindex $best 1]
}

# The candidate of least area whose path is within the budget, the lower path between
# equal areas. Each candidate is a dict with area, ohm and sizes. Returns {} if none is.
proc straps::least {candidates budget} {
    set best {}
    foreach candidate $candidates {
        if {[dict get $candidate ohm] > $budget} continue
        if {$best eq ""
                || [dict get $candidate area] < [dict get $best area] - 1e-9
                || (abs([dict get $candidate area] - [dict get $best area]) <= 1e-9
                    && [dict get $candidate ohm] < [dict get $best ohm])} {
            set best $candidate
        }
    }
    return $best
}

# every floorplan that the chooser weighs for the counts, with its area and worse path
proc straps::candidates {np nn leaves {kit ""}} {
    variable busWidths
    variable gateWidth
    if {$kit eq ""} {
        set kit [defaultKit]
    }
    foreach role {pmos_diode nmos_switch} count [list $np $nn] symbol {NP NN} {
        if {![regexp {^[1-9][0-9]*$} $count] || $count < 2} {
            error "straps: $symbol must be a whole number of at least 2 fingers, got '$count'"
        }
        set choices($role) [rowChoices $role $count $leaves]
        if {![llength $choices($role)]} {
            error [join [list "straps: $symbol $count does not divide into rows of at most" \
                "$straps::maxRowLength um within $straps::maxAspect to 1 of square;" \
                "the nearest counts that do are [Nearest $role $count $leaves]"]]
        }
    }

    # stripes and feeds for each row count, with the other array and the bus held
    foreach role {pmos_diode nmos_switch} count [list $np $nn] {
        foreach rows $choices($role) {
            set feed [feedWidth $role [expr {$count / $rows}] $leaves]
            dict set entries $role $rows [Entry $role $leaves $count $rows 2 [stripeWidth $role 2] $feed]
        }
    }
    set candidates {}
    foreach role {pmos_diode nmos_switch} other {nmos_switch pmos_diode} {
        foreach rows $choices($role) {
            set sizes [dict create transistor [dict create \
                $role [dict get $entries $role $rows] \
                $other [dict get $entries $other [lindex $choices($other) 0]]] \
                strap [dict create bus [dict create width 8.0] gate [dict create width [Number $gateWidth]]]]
            dict set entries $role $rows [bestStripes $sizes $role $leaves $kit]
        }
    }

    foreach pmosRows $choices(pmos_diode) {
        foreach nmosRows $choices(nmos_switch) {
            foreach bus $busWidths {
                set sizes [dict create transistor [dict create \
                    pmos_diode [dict get $entries pmos_diode $pmosRows] \
                    nmos_switch [dict get $entries nmos_switch $nmosRows]] \
                    strap [dict create bus [dict create width [Number $bus]] gate [dict create width [Number $gateWidth]]]]
                set plan [floorplan::plan $sizes $leaves]
                lappend candidates [dict create area [floorplan::area $plan] \
                    ohm [dict get [path $plan $kit] worse] sizes $sizes]
            }
        }
    }
    return $candidates
}

# the nearest counts above and below that the rows can take
proc straps::Nearest {role count leaves} {
    set found {}
    for {set lower [expr {$count - 1}]} {$lower >= 2} {incr lower -1} {
        if {[llength [rowChoices $role $lower $leaves]]} {
            lappend found $lower
            break
        }
    }
    for {set upper [expr {$count + 1}]} {$upper <= 2 * $count + 2} {incr upper} {
        if {[llength [rowChoices $role $upper $leaves]]} {
            lappend found $upper
            break
        }
    }
    return [join $found " and "]
}

# The size table, without its cell, for NP PMOS and NN NMOS fingers in each array. The
# counts must divide into rows; rowChoices says which do.
proc straps::choose {np nn leaves {budget 2.0}} {
    if {![Positive $budget]} {
        error "straps: the budget must be a positive number of ohms, got '$budget'"
    }
    set candidates [candidates $np $nn $leaves]
    set best [least $candidates $budget]
    if {$best eq ""} {
        set lowest [lindex [lsort -real -index 1 [lmap candidate $candidates {
            list $candidate [dict get $candidate ohm]}]] 0 0]
        set sizes [dict get $lowest sizes]
        error [format [join {
            "straps: no choice for NP %d and NN %d keeps the conduction path within the budget of"
            "%s ohm; the best found is %.3f ohm, with %d PMOS rows, %d NMOS rows and a %s um bus"}] \
            $np $nn $budget [dict get $lowest ohm] [dict get $sizes transistor pmos_diode rows] \
            [dict get $sizes transistor nmos_switch rows] [dict get $sizes strap bus width]]
    }
    return [dict get $best sizes]
}

# the text of a size table that sizes::load reads back to the same table
proc straps::table {sizes cell} {
    set lines [list "# size table of $cell, chosen by engine/straps.tcl" "" "cell $cell"]
    foreach role {pmos_diode nmos_switch} {
        lappend lines "" "transistor $role \{"
        dict for {field value} [dict get $sizes transistor $role] {
            lappend lines [format "    %-8s %s" $field $value]
        }
        lappend lines "\}"
    }
    foreach name {bus gate} {
        lappend lines "" "strap $name \{"
        dict for {field value} [dict get $sizes strap $name] {
            lappend lines [format "    %-8s %s" $field $value]
        }
        lappend lines "\}"
    }
    return "[join $lines \n]\n"
}
