source [file join [file dirname [file normalize [info script]]] star_mesh.tcl]
source [file join [file dirname [file normalize [info script]]] .. engine structure.tcl]
source [file join [file dirname [file normalize [info script]]] .. engine checksum.tcl]

namespace eval reduce {
    variable models {msubckt {sg13_hv_nmos sg13_hv_pmos} rsubckt {rppd}}
    variable extKeywords {timestamp version tech style scale resistclasses parameters port node substrate cap device}
    variable resKeywords {scale rnode resist device killnode}
}

proc reduce::slurp {path} {
    if {![file exists $path]} {
        error "reduce: no file $path"
    }
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "reduce: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# line numbers and fields
proc reduce::records {text path keywords} {
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}] || [lindex $line 0] ni $keywords} {
            error "reduce: $path:$number: cannot read '$line'"
        }
        lappend records $number $line
    }
    return $records
}

proc reduce::number {text path number what} {
    if {![number::finite $text]} {
        error "reduce: $path:$number: $what '$text' is not a finite number"
    }
    return [expr {double($text)}]
}

proc reduce::resistance {text path number} {
    set ohms [number $text $path $number resistance]
    if {$ohms < 0} {
        error "reduce: $path:$number: negative resistance $ohms"
    }

    # A resistance whose conductance overflows to Inf is refused, since the elimination would
    # turn it into NaN.
    if {$ohms != 0 && ![number::finite [expr {1.0 / $ohms}]]} {
        error "reduce: $path:$number: resistance $ohms is too small to invert"
    }
    return $ohms
}

proc reduce::scale_of {fields path number} {
    if {[llength $fields] != 4} {
        error "reduce: $path:$number: cannot read the scale line"
    }
    foreach value [lrange $fields 1 end] {
        number $value $path $number scale
    }
    return [lrange $fields 1 end]
}

# One device line, a transistor or a resistor segment. The field in the gate's place of a
# resistor names the net of its own body, which is no terminal.
proc reduce::device_record {fields path number} {
    variable models
    set kind [lindex $fields 1]
    set model [lindex $fields 2]
    if {![dict exists $models $kind] || $model ni [dict get $models $kind]} {
        error "reduce: $path:$number: device '[lrange $fields 1 2]' is not an msubckt of [join [dict get $models msubckt] { or }] nor an rsubckt of [join [dict get $models rsubckt] { or }]"
    }
    foreach value [lrange $fields 3 6] {
        if {![string is integer -strict $value]} {
            error "reduce: $path:$number: device corner '$value' is not an integer"
        }
    }
    set parameters {}
    set rest [lrange $fields 7 end]
    while {[llength $rest] && [regexp {^([A-Za-z_]\w*)=(.*)$} [lindex $rest 0] -> key value]} {
        dict set parameters $key [number $value $path $number "parameter $key"]
        set rest [lrange $rest 1 end]
    }
    if {[llength $rest] != 10} {
        error "reduce: $path:$number: device $model at [lrange $fields 3 4] has [llength $rest] terminal fields, [expr {$kind eq "msubckt" ? "a MOS" : "a resistor"}] needs 10"
    }
    lassign $rest substrate gate - - first - firstAttributes second - secondAttributes
    set terminals {}
    foreach node [list $first $second] attributes [list $firstAttributes $secondAttributes] {
        if {![regexp {^([^,]+),([^,]+)$} $attributes -> area perimeter]} {
            error "reduce: $path:$number: device $model at [lrange $fields 3 4]: cannot read the area and perimeter '$attributes'"
        }
        lappend terminals [dict create node $node area [number $area $path $number area] \
            perimeter [number $perimeter $path $number perimeter]]
    }
    return [dict create model $model kind [expr {$kind eq "msubckt" ? "transistor" : "resistor"}] \
        x [lindex $fields 3] y [lindex $fields 4] \
        parameters $parameters bulk $substrate gate $gate terminals $terminals line $number]
}

proc reduce::parse_ext {text path} {
    variable extKeywords
    set result [dict create path $path ports {} nets {} places {} substrate "" couplings {} devices {}]
    foreach {number fields} [records $text $path $extKeywords] {
        switch -- [lindex $fields 0] {
            scale {
                dict set result scale [scale_of $fields $path $number]
            }
            port {
                dict set result ports [lindex $fields 1] [lrange $fields 3 4]
            }
            node {
                if {[llength $fields] < 6} {
                    error "reduce: $path:$number: cannot read node '$fields'"
                }
                dict set result nets [lindex $fields 1] [number [lindex $fields 3] $path $number capacitance]
                dict set result places [lindex $fields 1] [list [number [lindex $fields 4] $path $number x] \
                    [number [lindex $fields 5] $path $number y]]
            }
            substrate {
                dict set result substrate [lindex $fields 1]
                dict set result nets [lindex $fields 1] 0.0
            }
            cap {
                if {[llength $fields] != 4} {
                    error "reduce: $path:$number: cannot read cap '$fields'"
                }
                dict lappend result couplings [list [lindex $fields 1] [lindex $fields 2] \
                    [number [lindex $fields 3] $path $number capacitance]]
            }
            device {
                dict lappend result devices [device_record $fields $path $number]
            }
        }
    }
    if {![dict exists $result scale]} {
        error "reduce: $path: no scale line"
    }
    if {[dict get $result substrate] eq ""} {
        error "reduce: $path: no substrate line"
    }
    return $result
}

proc reduce::parse_res {text path} {
    variable resKeywords
    set result [dict create path $path rnodes {} resistors {} devices {} killed {}]
    foreach {number fields} [records $text $path $resKeywords] {
        switch -- [lindex $fields 0] {
            scale {
                dict set result scale [scale_of $fields $path $number]
            }
            rnode {
                if {[llength $fields] != 7} {
                    error "reduce: $path:$number: cannot read rnode '$fields'"
                }
                # extresist may write one node's rnode more than once, and ext2spice sums
                # their capacitances, so a repeated name adds to the first one's
                lassign $fields - name - capacitance x y
                set capacitance [number $capacitance $path $number capacitance]
                if {[dict exists $result rnodes $name]} {
                    lassign [dict get $result rnodes $name] before x y
                    dict set result rnodes $name [list [expr {$before + $capacitance}] $x $y]
                } else {
                    dict set result rnodes $name [list $capacitance \
                        [number $x $path $number x] [number $y $path $number y]]
                }
            }
            resist {
                if {[llength $fields] != 4} {
                    error "reduce: $path:$number: cannot read resist '$fields'"
                }
                lassign $fields - a b ohms
                dict lappend result resistors [list $a $b [resistance $ohms $path $number]]
            }
            device {
                dict lappend result devices [device_record $fields $path $number]
            }
            killnode {
                if {[llength $fields] != 2} {
                    error "reduce: $path:$number: cannot read killnode '$fields'"
                }
                dict set result killed [lindex $fields 1] {}
            }
        }
    }
    if {![dict exists $result scale]} {
        error "reduce: $path: no scale line"
    }
    return $result
}

# ext2spice adds half a milliohm to each resistor of the .res.ext, so the resistors are taken
# from its netlist to keep Magic's own values.
proc reduce::parse_spice {text path} {
    set lines [spice_lines::logical $text "reduce: $path"]
    set resistors {}
    set capacitors {}
    set devices 0
    set inside 0
    foreach item $lines {
        lassign $item number line
        set fields [regexp -all -inline {\S+} $line]
        set letter [string tolower [string index [lindex $fields 0] 0]]
        if {!$inside} {
            if {[string equal -nocase [lindex $fields 0] .subckt]} {
                set inside 1
            }
            continue
        }
        switch -- $letter {
            r {
                if {[llength $fields] != 4} {
                    error "reduce: $path:$number: cannot read resistor '$line'"
                }
                lassign $fields - a b text
                if {![regexp -nocase {^([0-9.eE+-]+)(k|meg)?$} $text -> value suffix]
                        || ![number::finite $value]} {
                    error "reduce: $path:$number: resistor value '$text' is not a finite number"
                }
                set scale [dict get {"" 1.0 k 1e3 meg 1e6} [string tolower $suffix]]
                lappend resistors [list $a $b [resistance [expr {$value * $scale}] $path $number]]
            }
            c {
                if {[llength $fields] != 4} {
                    error "reduce: $path:$number: cannot read capacitor '$line'"
                }
                lassign $fields name a b text
                if {[catch {structure::value $text} farads]} {
                    error "reduce: $path:$number: capacitor $name: $farads"
                }
                lappend capacitors [list $a $b $farads $number]
            }
            x {
                incr devices
            }
            . {
                if {[string equal -nocase [lindex $fields 0] .ends]} {
                    return [dict create resistors $resistors capacitors $capacitors devices $devices]
                }
                error "reduce: $path:$number: cannot read '$line'"
            }
            default {
                error "reduce: $path:$number: cannot read '$line'"
            }
        }
    }
    error "reduce: $path: no subcircuit with an .ends"
}

# extresist names each piece of a net by the net's name, a dot and a suffix, and leaves off
# the # that ends the name Magic makes for an unlabelled net. A net name may itself hold a dot,
# so the longest one that matches is taken.
proc reduce::net_of {nets node} {
    set best ""
    foreach net $nets {
        if {($node eq $net || [string first [stem $net]. $node] == 0) && [string length $net] > [string length $best]} {
            set best $net
        }
    }
    return $best
}

proc reduce::stem {net} {
    return [expr {[string index $net end] eq "#" ? [string range $net 0 end-1] : $net}]
}

# fingers in um
proc reduce::fingers {ext res} {
    set unit [expr {[lindex [dict get $ext scale] 2] * 0.01}]
    set resPath [dict get $res path]
    set sizes {}
    foreach device [dict get $ext devices] {
        set key [list [dict get $device model] [dict get $device x] [dict get $device y]]
        foreach name {l w} {
            if {![dict exists $device parameters $name]} {
                error "reduce: [dict get $ext path]:[dict get $device line]: device [dict get $device model] has no $name"
            }
        }
        dict set sizes $key [list [expr {[dict get $device parameters l] * $unit}] \
            [expr {[dict get $device parameters w] * $unit}]]
    }
    if {[llength [dict get $res devices]] != [dict size $sizes]} {
        error "reduce: $resPath has [llength [dict get $res devices]] devices, [dict get $ext path] has [dict size $sizes]"
    }

    set nets [dict keys [dict get $ext nets]]
    set fingers {}
    foreach device [dict get $res devices] {
        set key [list [dict get $device model] [dict get $device x] [dict get $device y]]
        if {![dict exists $sizes $key]} {
            error "reduce: $resPath:[dict get $device line]: device [dict get $device model] at [lrange $key 1 2] is not in [dict get $ext path]"
        }
        lassign [dict get $sizes $key] length width
        set finger [dict create model [dict get $device model] kind [dict get $device kind] \
            x [dict get $device x] y [dict get $device y] l $length w $width line [dict get $device line]]
        foreach role [expr {[dict get $device kind] eq "transistor" ? {gate bulk} : {bulk}}] {
            set node [dict get $device $role]
            set net [net_of $nets $node]
            if {$net eq ""} {
                error "reduce: $resPath:[dict get $device line]: the $role node $node is on no net of [dict get $ext path]"
            }
            dict set finger $role [dict create node $node net $net]
        }
        set channel {}
        foreach terminal [dict get $device terminals] {
            set net [net_of $nets [dict get $terminal node]]
            if {$net eq ""} {
                error "reduce: $resPath:[dict get $device line]: the node [dict get $terminal node] is on no net of [dict get $ext path]"
            }
            dict set terminal net $net
            dict set terminal area [expr {[dict get $terminal area] * $unit * $unit}]
            dict set terminal perimeter [expr {[dict get $terminal perimeter] * $unit}]
            lappend channel $terminal
        }
        dict set finger channel $channel
        lappend fingers $finger
    }
    return $fingers
}

# drain and source nets
proc reduce::orientation {gateNet bulkNet first second} {
    if {$first eq $gateNet && $second ne $gateNet} {
        return [list $first $second]
    }
    if {$second eq $gateNet && $first ne $gateNet} {
        return [list $second $first]
    }
    if {$first eq $bulkNet && $second ne $bulkNet} {
        return [list $second $first]
    }
    if {$second eq $bulkNet && $first ne $bulkNet} {
        return [list $first $second]
    }
    return [list $second $first]
}

# arrays, rows and groups
proc reduce::group {fingers k} {
    if {![string is integer -strict $k] || $k < 1} {
        error "reduce: fingers a group must be a whole number of at least 1, not '$k'"
    }
    set arrays {}
    set segments {}
    foreach finger $fingers {
        if {[dict get $finger kind] eq "resistor"} {
            lappend segments [list [dict get $finger x] [dict get $finger y] $finger]
            continue
        }
        set channel [lsort [lmap terminal [dict get $finger channel] {dict get $terminal net}]]
        set key [list [dict get $finger model] [dict get $finger l] [dict get $finger w] \
            [dict get $finger gate net] $channel [dict get $finger bulk net]]
        dict lappend arrays $key $finger
    }

    set groups {}
    set arrayIndex 0
    foreach key [lsort [dict keys $arrays]] {
        incr arrayIndex
        set rows {}
        foreach finger [dict get $arrays $key] {
            dict lappend rows [dict get $finger y] $finger
        }
        set rowIndex 0
        foreach y [lsort -integer [dict keys $rows]] {
            set row [lsort -integer -index 0 [lmap finger [dict get $rows $y] {list [dict get $finger x] $finger}]]
            set pitch Inf
            for {set i 1} {$i < [llength $row]} {incr i} {
                set step [expr {[lindex $row $i 0] - [lindex $row $i-1 0]}]
                if {$step < $pitch} {
                    set pitch $step
                }
            }
            set runs {}
            set run {}
            set last ""
            foreach item $row {
                lassign $item x finger
                if {$last ne "" && $x - $last > 1.5 * $pitch} {
                    lappend runs $run
                    set run {}
                }
                lappend run $finger
                set last $x
            }
            lappend runs $run
            foreach run $runs {
                incr rowIndex
                set count [llength $run]
                set pieces [expr {($count + $k - 1) / $k}]
                set start 0
                for {set piece 0} {$piece < $pieces} {incr piece} {
                    set end [expr {($piece + 1) * $count / $pieces}]
                    lappend groups [dict create name a${arrayIndex}r${rowIndex}g[expr {$piece + 1}] \
                        key $key fingers [lrange $run $start $end-1]]
                    set start $end
                }
            }
        }
    }

    # each resistor segment a device of its own
    set index 0
    foreach item [lsort -integer -index 1 [lsort -integer -index 0 $segments]] {
        set finger [lindex $item 2]
        set key [list [dict get $finger model] [dict get $finger l] [dict get $finger w]]
        lappend groups [dict create name s[incr index] key $key fingers [list $finger]]
    }
    return $groups
}

proc reduce::roles {finger} {
    set roles {}
    if {[dict get $finger kind] eq "transistor"} {
        lappend roles gate [dict get $finger gate]
    }
    lappend roles bulk [dict get $finger bulk]
    foreach terminal [dict get $finger channel] {
        lappend roles channel $terminal
    }
    return $roles
}

# group terminals
proc reduce::terminals {groups ports} {
    set owner {}
    set merged {}
    foreach group $groups {
        set name [dict get $group name]
        foreach finger [dict get $group fingers] {
            foreach {role terminal} [roles $finger] {
                set node [dict get $terminal node]
                set net [dict get $terminal net]
                if {[dict exists $owner $node]} continue
                if {$node in $ports} {
                    set id $node
                } else {
                    set id [stem $net]_${name}_$role
                }
                dict set owner $node $id
                dict lappend merged $id $node
            }
        }
    }

    set devices {}
    foreach group $groups {
        set name [dict get $group name]
        set owned {}
        set touched {}
        foreach finger [dict get $group fingers] {
            foreach {role terminal} [roles $finger] {
                set net [dict get $terminal net]
                set id [dict get $owner [dict get $terminal node]]
                if {$id eq "[stem $net]_${name}_$role"} {
                    dict set owned $role $net $id
                } elseif {![dict exists $touched $role $net]} {
                    dict set touched $role $net $id
                }
            }
        }
        set nodes $touched
        dict for {role byNet} $owned {
            dict for {net id} $byNet {
                dict set nodes $role $net $id
            }
        }
        set first [lindex [dict get $group fingers] 0]
        if {[dict get $first kind] eq "resistor"} {
            lassign [dict get $group key] model length width
            set ends [lmap terminal [dict get $first channel] {dict get $nodes channel [dict get $terminal net]}]
            lappend devices [dict create name X$name model $model kind resistor l $length w $width \
                ends $ends bulk [dict get $nodes bulk [dict get $first bulk net]]]
            continue
        }
        lassign [dict get $group key] model length width gateNet channel bulkNet
        lassign [orientation $gateNet $bulkNet {*}[lmap terminal [dict get [lindex [dict get $group fingers] 0] channel] {dict get $terminal net}]] drainNet sourceNet
        set sums {as 0.0 ps 0.0 ad 0.0 pd 0.0}
        foreach finger [dict get $group fingers] {
            set ends [dict get $finger channel]
            set first [lindex $ends 0]
            set second [lindex $ends 1]
            if {[dict get $first net] eq $sourceNet && [dict get $second net] eq $drainNet} {
                set source $first
                set drain $second
            } else {
                set source $second
                set drain $first
            }
            dict set sums as [expr {[dict get $sums as] + [dict get $source area]}]
            dict set sums ps [expr {[dict get $sums ps] + [dict get $source perimeter]}]
            dict set sums ad [expr {[dict get $sums ad] + [dict get $drain area]}]
            dict set sums pd [expr {[dict get $sums pd] + [dict get $drain perimeter]}]
        }
        set count [llength [dict get $group fingers]]
        lappend devices [dict create name X$name model $model kind transistor l $length w [expr {$width * $count}] ng $count \
            drain [dict get $nodes channel $drainNet] gate [dict get $nodes gate $gateNet] \
            source [dict get $nodes channel $sourceNet] bulk [dict get $nodes bulk $bulkNet] {*}$sums]
    }
    return [dict create owner $owner merged $merged devices $devices]
}

proc reduce::find {aliasName id} {
    upvar 1 $aliasName alias
    while {[dict exists $alias $id]} {
        set id [dict get $alias $id]
    }
    return $id
}

# wiring between the group terminals
proc reduce::network {ext res plan} {
    set nets [dict keys [dict get $ext nets]]
    set owner [dict get $plan owner]
    set merged [dict get $plan merged]

    # node identities
    set kept {}
    set id {}
    set netOf {}
    dict for {node values} [dict get $res rnodes] {
        set net [net_of $nets $node]
        if {$net eq ""} {
            error "reduce: [dict get $res path]: rnode $node is on no net of [dict get $ext path]"
        }
        if {[dict exists $owner $node]} {
            set name [dict get $owner $node]
        } else {
            set name $node
        }
        dict set id $node $name
        dict set netOf $name $net
        if {$node eq $net} {
            dict set kept $name {}
        }
    }
    dict for {name nodes} $merged {
        dict set kept $name {}
        foreach node $nodes {
            if {![dict exists $id $node]} {
                dict set id $node $name
                dict set netOf $name [net_of $nets $node]
            }
        }
    }

    # Where extresist killed the node of an unlabelled net, such as the net between two resistor
    # segments, the net keeps the nodes of its terminals. A net without an rnode, such as the
    # body of a segment, is kept as one node at its place in the .ext.
    set pieces {}
    dict for {name net} $netOf {
        dict lappend pieces $net $name
    }
    set starts {}
    set lone {}
    foreach net $nets {
        if {[dict exists $kept $net]} {
            dict set starts $net $net
        } elseif {[dict exists $res killed $net] && [dict exists $pieces $net]} {
            set names [lsort [dict get $pieces $net]]
            set start [lindex $names 0]
            foreach name $names {
                if {[dict exists $kept $name]} {
                    set start $name
                    break
                }
            }
            dict set kept $start {}
            dict set starts $net $start
        } elseif {![dict exists $pieces $net] && ![dict exists $res killed $net]} {
            dict set id $net $net
            dict set netOf $net $net
            dict set kept $net {}
            dict set starts $net $net
            lappend lone $net
        } else {
            error "reduce: [dict get $res path]: net $net has no node at its port"
        }
    }

    # resistors by node identity
    set resistors {}
    foreach resistor [dict get $res resistors] {
        lassign $resistor a b ohms
        foreach node [list $a $b] {
            if {![dict exists $id $node]} {
                error "reduce: [dict get $res path]: resistor end $node is no rnode"
            }
        }
        lappend resistors [list [dict get $id $a] [dict get $id $b] $ohms]
    }

    # zero resistors join their ends, a kept end naming the pair
    set alias {}
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$ohms != 0} continue
        set ra [find alias $a]
        set rb [find alias $b]
        if {$ra eq $rb} continue
        if {[dict exists $kept $rb] && ![dict exists $kept $ra]} {
            lassign [list $rb $ra] ra rb
        }
        dict set alias $rb $ra
        if {[dict exists $kept $rb]} {
            dict unset kept $rb
        }
    }

    # conductance graph, capacitance weights and places
    set weight {}
    set place {}
    dict for {node values} [dict get $res rnodes] {
        lassign $values capacitance x y
        set name [find alias [dict get $id $node]]
        if {![info exists adjacent($name)]} {
            set adjacent($name) {}
        }
        dict set weight $name [expr {([dict exists $weight $name] ? [dict get $weight $name] : 0.0) + $capacitance}]
        if {[dict exists $place $name]} {
            lassign [dict get $place $name] sx sy count
            dict set place $name [list [expr {$sx + $x}] [expr {$sy + $y}] [expr {$count + 1}]]
        } else {
            dict set place $name [list $x $y 1]
        }
    }
    foreach net $lone {
        set adjacent($net) {}
        dict set weight $net 0.0
        if {![dict exists $ext places $net]} {
            error "reduce: [dict get $ext path]: net $net has no place"
        }
        dict set place $net [list {*}[dict get $ext places $net] 1]
    }
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$ohms == 0} continue
        set a [find alias $a]
        set b [find alias $b]
        if {$a eq $b} continue
        if {[dict get $netOf $a] ne [dict get $netOf $b]} {
            error "reduce: [dict get $res path]: a resistor joins nets [dict get $netOf $a] and [dict get $netOf $b]"
        }
        set g [expr {1.0 / $ohms}]
        if {[dict exists $adjacent($a) $b]} {
            set g [expr {$g + [dict get $adjacent($a) $b]}]
        }
        dict set adjacent($a) $b $g
        dict set adjacent($b) $a $g
    }

    star_mesh::eliminate adjacent $kept weight

    # every kept node reaches its port, or the first node of a net without one
    set edges {}
    set reached {}
    dict for {net start} $starts {
        set start [find alias $start]
        set front [list $start]
        dict set reached $start {}
        while {[llength $front]} {
            set next {}
            foreach node $front {
                if {![info exists adjacent($node)]} continue
                dict for {n g} $adjacent($node) {
                    if {![dict exists $reached $n]} {
                        dict set reached $n {}
                        lappend next $n
                    }
                }
            }
            set front $next
        }
    }
    dict for {node -} $kept {
        if {![dict exists $reached $node]} {
            set net [dict get $netOf $node]
            if {[dict get $starts $net] eq $net} {
                error "reduce: [dict get $res path]: node $node of net $net reaches no port through the wiring"
            }
            error "reduce: [dict get $res path]: node $node of net $net is joined to no other node of its net through the wiring"
        }
        if {![info exists adjacent($node)]} continue
        dict for {n g} $adjacent($node) {
            if {[string compare $node $n] < 0} {
                lappend edges [list $node $n $g]
            }
        }
    }

    set places {}
    set weights {}
    dict for {node -} $kept {
        if {![dict exists $place $node]} {
            error "reduce: [dict get $res path]: terminal node $node is no rnode"
        }
        lassign [dict get $place $node] sx sy count
        dict set places $node [list [expr {$sx / $count}] [expr {$sy / $count}]]
        dict set weights $node [dict get $weight $node]
    }
    return [dict create kept [dict keys $kept] edges $edges weight $weights \
        places $places netOf $netOf alias $alias]
}

proc reduce::nearest {places nodes x y} {
    set best ""
    set distance Inf
    foreach node $nodes {
        lassign [dict get $places $node] nx ny
        set d [expr {hypot($nx - $x, $ny - $y)}]
        if {$d < $distance} {
            set best $node
            set distance $d
        }
    }
    return $best
}

# capacitance over the kept nodes
proc reduce::capacitors {ext network} {
    set byNet {}
    foreach node [dict get $network kept] {
        dict lappend byNet [dict get $network netOf $node] $node
    }
    set places [dict get $network places]
    set weight [dict get $network weight]
    set substrate [dict get $ext substrate]
    set pairs {}
    dict for {net attoFarads} [dict get $ext nets] {
        if {$net ne $substrate && $attoFarads > 0} {
            lappend pairs [list $net $substrate $attoFarads]
        }
    }
    lappend pairs {*}[dict get $ext couplings]

    set capacitors {}
    foreach pair $pairs {
        lassign $pair a b attoFarads
        foreach net [list $a $b] {
            if {![dict exists $byNet $net]} {
                error "reduce: [dict get $ext path]: capacitance on net $net, which has no node"
            }
        }
        set nodes [dict get $byNet $a]
        set total 0.0
        foreach node $nodes {
            set total [expr {$total + [dict get $weight $node]}]
        }
        foreach node $nodes {
            set share [expr {$total > 0 ? [dict get $weight $node] / $total : 1.0 / [llength $nodes]}]
            if {$share == 0} continue
            lassign [dict get $places $node] x y
            lappend capacitors [list $node [nearest $places [dict get $byNet $b] $x $y] \
                [expr {$attoFarads * $share * 1e-18}]]
        }
    }
    return $capacitors
}

# capacitance held to Magic's netlist
proc reduce::check_capacitance {ext res spice base} {
    set nets [dict keys [dict get $ext nets]]
    set substrate [dict get $ext substrate]

    # ext2spice writes no capacitance of the .ext for a net whose node extresist killed, since
    # that node is gone, so the comparison leaves it out while the reduction keeps it
    set killed [dict get $res killed]
    set extracted {}
    dict for {net attoFarads} [dict get $ext nets] {
        if {[dict exists $killed $net]} continue
        dict lappend extracted [lsort [list $net $substrate]] $attoFarads
    }
    foreach coupling [dict get $ext couplings] {
        lassign $coupling a b attoFarads
        if {[dict exists $killed $a] || [dict exists $killed $b]} continue
        dict lappend extracted [lsort [list $a $b]] $attoFarads
    }

    # ext2spice ties each rnode's capacitance to the substrate on top of the net's own from the
    # .ext, but writes no capacitor for an rnode other than the net's own whose capacitance is
    # negative, as extresist leaves on some nodes of large arrays
    dict for {node values} [dict get $res rnodes] {
        set net [net_of $nets $node]
        if {$net eq ""} {
            error "reduce: $base.res.ext: rnode $node is on no net of $base.ext"
        }
        if {$node ne $net && [lindex $values 0] < 0} continue
        dict lappend extracted [lsort [list $net $substrate]] [lindex $values 0]
    }

    set written {}
    foreach capacitor [dict get $spice capacitors] {
        lassign $capacitor a b farads number
        set pair {}
        foreach node [list $a $b] {
            set net [net_of $nets $node]
            if {$net eq ""} {
                error "reduce: $base.spice:$number: capacitor node $node is on no net of $base.ext"
            }
            lappend pair $net
        }
        dict lappend written [lsort $pair] [expr {$farads * 1e18}]
    }

    # ext2spice rounds each value to five decimals of its unit
    set differences {}
    foreach pair [lsort -unique [concat [dict keys $extracted] [dict keys $written]]] {
        set figures {}
        foreach source [list $extracted $written] {
            set sum 0.0
            if {[dict exists $source $pair]} {
                foreach attoFarads [dict get $source $pair] {
                    set sum [expr {$sum + $attoFarads}]
                }
            }
            lappend figures $sum
        }
        lassign $figures want have
        if {![number::finite $want] || ![number::finite $have]
                || abs($have - $want) > 1e-4 * max(abs($have), abs($want)) + 1.0} {
            lappend differences [format "%.6g fF between %s and %s in %s.spice against %.6g fF in %s.ext and %s.res.ext" \
                [expr {$have * 1e-3}] {*}$pair $base [expr {$want * 1e-3}] $base $base]
        }
    }
    if {[llength $differences]} {
        error "reduce: capacitance differs, [join $differences {; }]"
    }
}

proc reduce::written {value what base} {
    if {![number::finite $value]} {
        error "reduce: the reduction of $base gives $what the value '$value'"
    }
    return $value
}

# held to the schematic
proc reduce::hold {design text base} {
    set reduced [structure::parse $text "the reduction of $base" reduce]
    set differences [structure::compare $design $reduced]
    if {[llength $differences]} {
        set counts {}
        set segments 0
        foreach netlist [list $reduced $design] {
            set count {transistor 0 resistor 0}
            foreach device [dict get $netlist devices] {
                dict incr count [dict get $device kind] [dict get $device fingers]
            }
            lappend counts $count
            incr segments [dict get $count resistor]
        }
        lassign $counts have want
        set ours "[dict get $have transistor] fingers"
        set theirs [dict get $want transistor]
        if {$segments} {
            append ours " and [dict get $have resistor] rppd segments"
            append theirs " and [dict get $want resistor]"
        }
        error "reduce: the reduction of $base holds $ours, the schematic [dict get $design path]\
            holds $theirs: [join $differences {; }]"
    }
}

# reduced netlist of one extraction
proc reduce::netlist {base schematic k} {
    set design [structure::read $schematic reduce]
    set cell [dict get $design subckt]
    set ports [dict get $design ports]
    set ext [parse_ext [slurp $base.ext] $base.ext]
    set res [parse_res [slurp $base.res.ext] $base.res.ext]
    set spice [parse_spice [slurp $base.spice] $base.spice]
    foreach {what ours theirs} [list resistors [llength [dict get $spice resistors]] [llength [dict get $res resistors]] \
            devices [dict get $spice devices] [llength [dict get $res devices]]] {
        if {$ours != $theirs} {
            error "reduce: $base.spice has $ours $what, $base.res.ext has $theirs"
        }
    }
    dict set res resistors [dict get $spice resistors]
    if {[dict get $ext scale] ne [dict get $res scale]} {
        error "reduce: $base.ext and $base.res.ext differ in scale"
    }
    set extPorts [lsort [dict keys [dict get $ext ports]]]
    if {$extPorts ne [lsort $ports]} {
        error "reduce: the layout has ports [join $extPorts {, }], the schematic $cell has [join [lsort $ports] {, }]"
    }
    check_capacitance $ext $res $spice $base

    # Finite values that overflow can make expr fail on a NaN or a division by zero with no
    # file named, so such errors are given the extraction's name.
    if {[catch {
        set fingers [fingers $ext $res]
        set groups [group $fingers $k]
        set plan [terminals $groups $ports]
        set network [network $ext $res $plan]
        set capacitors [capacitors $ext $network]
        set alias [dict get $network alias]

        set lines [list "* $cell, reduced by extract/reduce.tcl from Magic's R and C extraction, $k fingers a group" \
            ".subckt $cell [join $ports]"]
        foreach device [dict get $plan devices] {
            set name [dict get $device name]
            if {[dict get $device kind] eq "resistor"} {
                set nodes [lmap node [concat [dict get $device ends] [list [dict get $device bulk]]] {
                    string map {. _} [find alias $node]
                }]
                set values [lmap key {w l} {format %.6g [written [dict get $device $key] "$name $key" $base]}]
                lappend lines [format "%s %s %s w=%su l=%su b=0" $name [join $nodes] [dict get $device model] {*}$values]
                continue
            }
            set nodes [lmap role {drain gate source bulk} {find alias [dict get $device $role]}]
            set values [lmap key {w l as ad ps pd} {
                format %.6g [written [dict get $device $key] "$name $key" $base]
            }]
            lappend lines [format "%s %s %s w=%su l=%su ng=%d as=%sp ad=%sp ps=%su pd=%su pre_layout=0" \
                $name [join $nodes] [dict get $device model] [lindex $values 0] [lindex $values 1] \
                [dict get $device ng] {*}[lrange $values 2 end]]
        }
        set index 0
        foreach edge [dict get $network edges] {
            lassign $edge a b g
            incr index
            lappend lines [format "R%d %s %s %.10g" $index [string map {. _} $a] [string map {. _} $b] \
                [written [expr {1.0 / $g}] R$index $base]]
        }
        set index 0
        foreach capacitor $capacitors {
            lassign $capacitor a b farads
            incr index
            lappend lines [format "C%d %s %s %.10g" $index [string map {. _} $a] [string map {. _} $b] \
                [written $farads C$index $base]]
        }
        lappend lines ".ends $cell"
    } message options]} {
        if {![string match "reduce: *" $message]} {
            error "reduce: $base: $message"
        }
        return -options $options $message
    }
    set text "[join $lines \n]\n"
    hold $design $text $base
    set segments [llength [lsearch -all -exact -index 1 [lmap finger $fingers {list - [dict get $finger kind]}] resistor]]
    return [dict create text [checksum::seal $text] devices [llength [dict get $plan devices]] \
        resistors [llength [dict get $network edges]] capacitors [llength $capacitors] \
        fingers [expr {[llength $fingers] - $segments}] segments $segments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh extract/reduce.tcl -fingers K -schematic CELL.spice EXTRACTION OUT.spice"
    if {[llength $argv] != 6 || [lindex $argv 0] ne "-fingers" || [lindex $argv 2] ne "-schematic"} {
        puts stderr $usage
        exit 2
    }
    lassign $argv - k - schematic base out
    if {[catch {reduce::netlist $base $schematic $k} result]} {
        puts stderr $result
        exit 1
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    set segments [expr {[dict get $result segments] ? ", [dict get $result segments] rppd segments" : ""}]
    puts "reduce: $out, [dict get $result fingers] fingers$segments in [dict get $result devices] devices,\
        [dict get $result resistors] resistors, [dict get $result capacitors] capacitors"
}
