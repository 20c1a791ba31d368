source [file join [file dirname [file normalize [info script]]] number.tcl]
source [file join [file dirname [file normalize [info script]]] .. extract spice_lines.tcl]

namespace eval structure {
    variable models {sg13_hv_nmos sg13_hv_pmos}
    variable resistors {rppd}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    variable terminals {drain gate source bulk}

    # The nets of the limiters that are no ports, by the names that the schematic and the
    # layout's labels share. A transistor or resistor terminal may reach one of these instead of
    # a port.
    variable limiter_nets {^(ldc|lrfp|lrfn)_(gate|shunt|stack[0-9]+|r[0-9]+)$}
}

# a finite SPICE number with an optional scale suffix
proc structure::value {text} {
    variable suffixes
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "'$text' is not a number"
    }

    # scan reads 010 as ten where expr would read it as octal
    scan $number %g number
    set suffix [string tolower $suffix]
    if {$suffix ne ""} {
        if {![dict exists $suffixes $suffix]} {
            error "'$text' has an unknown suffix '$suffix'"
        }
        set number [expr {$number * [dict get $suffixes $suffix]}]
    }
    if {![number::finite $number]} {
        error "'$text' is not a finite number"
    }
    return $number
}

proc structure::read {path {prefix structure}} {
    if {![file exists $path]} {
        error "$prefix: $path: no such file"
    }
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "$prefix: cannot read $path"
    }
    if {[catch {::read $channel} text]} {
        close $channel
        error "$prefix: cannot read $path: $text"
    }
    close $channel
    return [parse $text $path $prefix]
}

# The first subcircuit of a flat netlist as a dict. Node names are kept in lower case as
# SPICE compares them, and a net, the nodes joined by resistors, is named by its port as
# the .subckt line spells it, else by its smallest node.
proc structure::parse {text path {prefix structure}} {
    variable models
    set where "$prefix: $path"

    set lines [spice_lines::logical $text $where]

    # first subcircuit
    set start -1
    set index 0
    foreach item $lines {
        if {[regexp -nocase {^\.subckt(\s|$)} [lindex $item 1]]} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "$where: no .subckt"
    }
    lassign [lindex $lines $start] number line
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 2} {
        error "$where:$number: a .subckt without a name"
    }
    set subckt [lindex $fields 1]
    set ports [lrange $fields 2 end]
    set portKey {}
    foreach port $ports {
        if {[string first = $port] >= 0} {
            error "$where:$number: cannot read the port '$port'"
        }
        if {[dict exists $portKey [string tolower $port]]} {
            error "$where:$number: port $port is named twice"
        }
        dict set portKey [string tolower $port] $port
    }

    # elements
    set resistors {}
    set capacitors {}
    set devices {}
    set spelling {}
    set names {}
    set ended 0
    foreach item [lrange $lines [expr {$start + 1}] end] {
        lassign $item number line
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set letter [string tolower [string index $name 0]]
        if {$letter ne "." && [dict exists $names [string tolower $name]]} {
            error "$where:$number: element $name is named twice"
        }
        dict set names [string tolower $name] 1
        switch -- $letter {
            . {
                if {[string equal -nocase $name .ends]} {
                    set ended 1
                    break
                }
                error "$where:$number: cannot read '$line' inside subckt $subckt"
            }
            r - c {
                set kind [expr {$letter eq "r" ? "resistor" : "capacitor"}]
                if {[llength $fields] < 4} {
                    error "$where:$number: $kind $name has no value"
                }
                if {[llength $fields] > 4} {
                    error "$where:$number: cannot read $kind $name, '$line' has fields after the value"
                }
                lassign $fields - a b text
                if {[catch {value $text} amount]} {
                    error "$where:$number: $kind $name: $amount"
                }
                if {$amount < 0} {
                    error "$where:$number: $kind $name has a negative value $text"
                }
                foreach node [list $a $b] {
                    if {![dict exists $spelling [string tolower $node]]} {
                        dict set spelling [string tolower $node] $node
                    }
                }
                set element [list [string tolower $a] [string tolower $b] $amount $number $name]
                if {$letter eq "r"} {
                    lappend resistors $element
                } else {
                    lappend capacitors $element
                }
            }
            x {
                set device [device $fields $where $number]
                lappend devices $device
                foreach node [lrange $fields 1 [llength [dict get $device nodes]]] {
                    if {![dict exists $spelling [string tolower $node]]} {
                        dict set spelling [string tolower $node] $node
                    }
                }
            }
            default {
                error "$where:$number: unknown element letter '[string index $name 0]' in '$line'"
            }
        }
    }
    if {!$ended} {
        error "$where: subckt $subckt has no .ends"
    }
    set transistors 0
    foreach device $devices {
        if {[dict get $device kind] eq "transistor"} {
            incr transistors
        }
    }
    if {!$transistors} {
        error "$where: subckt $subckt holds no transistor"
    }

    # resistor components
    array set parent {}
    foreach resistor $resistors {
        lassign $resistor a b
        set ra [find_root parent $a]
        set rb [find_root parent $b]
        if {$ra ne $rb} {
            set parent($ra) $rb
        }
    }
    set groups {}
    dict for {node -} $spelling {
        dict lappend groups [find_root parent $node] $node
    }

    # net names
    set net {}
    set netKey {}
    dict for {root nodes} $groups {
        set held {}
        foreach node $nodes {
            if {[dict exists $portKey $node]} {
                lappend held [dict get $portKey $node]
            }
        }
        if {[llength $held] > 1} {
            error "$where: ports [join $held " and "] are joined through resistors"
        }
        if {[llength $held]} {
            set name [lindex $held 0]
        } else {
            set name [stem [dict get $spelling [lindex [lsort $nodes] 0]] $portKey]
        }
        dict set netKey [string tolower $name] $name
        foreach node $nodes {
            dict set net $node $name
        }
    }
    set members {}
    set index 0
    foreach resistor $resistors {
        dict lappend members [dict get $net [lindex $resistor 0]] $index
        incr index
    }

    return [dict create path $path prefix $prefix subckt $subckt ports $ports portKey $portKey \
        resistors $resistors capacitors $capacitors devices $devices net $net netKey $netKey members $members]
}

# The name of a net without the suffix that Magic's netlist (VOUT.t3) or signoff's
# (VOUT__label2xt3) gives each piece of it. A stem that is a port is not taken, since a piece
# of a port's net that the resistors do not join to the port is a net of its own.
proc structure::stem {node portKey} {
    if {[regexp {^(.+?)(?:\.[a-z]+[0-9]+|__label[0-9]+x[a-z]+[0-9]+)$} $node -> stem]
            && ![dict exists $portKey [string tolower $stem]]} {
        return $stem
    }
    return $node
}

# One device card: a transistor of four nodes, a kit model, w and l, and fingers ng times m,
# or an rppd segment of two ends and a body, w, l and b.
proc structure::device {fields where number} {
    variable models
    variable resistors
    set name [lindex $fields 0]
    set first [lsearch -glob $fields *=*]
    if {$first < 0} {
        set first [llength $fields]
    }
    set model [string tolower [lindex $fields $first-1]]
    set nodes [lrange $fields 1 $first-2]
    if {$model ni [concat $models $resistors]} {
        error "$where:$number: device $name has model '[lindex $fields $first-1]', not [join $models ", "] or [join $resistors " or "]"
    }
    set kind [expr {$model in $resistors ? "resistor" : "transistor"}]
    if {$kind eq "transistor" && [llength $nodes] != 4} {
        error "$where:$number: device $name has [llength $nodes] nodes, $model needs drain, gate, source and bulk"
    }
    if {$kind eq "resistor" && [llength $nodes] != 3} {
        error "$where:$number: device $name has [llength $nodes] nodes, $model needs two ends and a body"
    }
    set parameters {}
    foreach parameter [lrange $fields $first end] {
        if {![regexp {^([^=]+)=(.*)$} $parameter -> key text]} {
            error "$where:$number: device $name: cannot read '$parameter'"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            error "$where:$number: device $name: $key is given twice"
        }
        if {[catch {value $text} amount]} {
            error "$where:$number: device $name: $key: $amount"
        }
        dict set parameters $key $amount
    }
    foreach key {w l} {
        if {![dict exists $parameters $key] || [dict get $parameters $key] <= 0} {
            error "$where:$number: device $name has no positive $key"
        }
    }
    set count 1
    foreach key [expr {$kind eq "transistor" ? {ng m} : {m}}] {
        if {[dict exists $parameters $key]} {
            set amount [dict get $parameters $key]
            if {$amount < 1 || $amount != round($amount)} {
                error "$where:$number: device $name: $key=[dict get $parameters $key] is not a whole count"
            }
            set count [expr {$count * int(round($amount))}]
        }
    }
    set multiplier [expr {[dict exists $parameters m] ? int(round([dict get $parameters m])) : 1}]
    set device [dict create name $name model $model kind $kind nodes [lmap node $nodes {string tolower $node}] \
        w_um [expr {[dict get $parameters w] * 1e6 * $multiplier}] l_um [expr {[dict get $parameters l] * 1e6}] \
        fingers $count line $number]

    # Magic's netlists give no b, which is 0 for a straight segment.
    if {$kind eq "resistor"} {
        set bends [expr {[dict exists $parameters b] ? [dict get $parameters b] : 0}]
        if {$bends < 0 || $bends != round($bends)} {
            error "$where:$number: device $name: b=$bends is not a whole count"
        }
        dict set device b [expr {int(round($bends))}]
    }
    return $device
}

proc structure::find_root {arrayName node} {
    upvar 1 $arrayName parent
    set root $node
    while {[info exists parent($root)]} {
        set root $parent($root)
    }
    while {$node ne $root} {
        set next $parent($node)
        set parent($node) $root
        set node $next
    }
    return $root
}

# Whether a net is a port or a net of a limiter, which a terminal may reach.
proc structure::named {netlist name} {
    variable limiter_nets
    return [expr {[dict exists $netlist portKey [string tolower $name]] || [regexp -nocase $limiter_nets $name]}]
}

# The transistors grouped by model, length, the unordered pair of channel nets, the gate net
# and the bulk net, each with its fingers and summed width. Every terminal must reach a port
# or a net of a limiter.
proc structure::arrays {netlist} {
    variable terminals
    set where "[dict get $netlist prefix]: [dict get $netlist path]"
    set net [dict get $netlist net]
    set arrays {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device kind] ne "transistor"} continue
        set ports {}
        foreach node [dict get $device nodes] terminal $terminals {
            set name [dict get $net $node]
            if {![named $netlist $name]} {
                error "$where:[dict get $device line]: the $terminal of [dict get $device name] reaches no port, only net $name"
            }
            lappend ports $name
        }
        lassign $ports drain gate source bulk
        set key [list [dict get $device model] [format %.4g [dict get $device l_um]] \
            [lsort [list $drain $source]] $gate $bulk]
        if {![dict exists $arrays $key]} {
            dict set arrays $key [dict create fingers 0 w_um 0.0 devices {}]
        }
        dict with arrays $key {
            incr fingers [dict get $device fingers]
            set w_um [expr {$w_um + [dict get $device w_um]}]
            lappend devices [dict get $device name]
        }
    }
    return $arrays
}

# The resistor segments joined into chains through the nets between them. A net between two
# segments is no port and holds the ends of exactly two segments and no other terminal. Returns
# the chains, each with its segments in order from its first end, and the nets between them.
proc structure::chains {netlist} {
    set where "[dict get $netlist prefix]: [dict get $netlist path]"
    set net [dict get $netlist net]

    # terminals on each net
    set ends {}
    set others {}
    set segments {}
    foreach device [dict get $netlist devices] {
        set nodes [dict get $device nodes]
        if {[dict get $device kind] ne "resistor"} {
            foreach node $nodes {
                dict set others [dict get $net $node] {}
            }
            continue
        }
        lassign $nodes a b body
        dict set others [dict get $net $body] {}
        dict lappend ends [dict get $net $a] [dict get $device name]
        dict lappend ends [dict get $net $b] [dict get $device name]
        dict set segments [dict get $device name] $device
    }
    set between {}
    dict for {name list} $ends {
        if {[llength $list] == 2 && ![dict exists $others $name]
                && ![dict exists $netlist portKey [string tolower $name]]} {
            dict set between $name $list
        }
    }

    # every end and body on a port, a net of a limiter or a net between segments
    dict for {name device} $segments {
        foreach node [dict get $device nodes] role {end end body} {
            set netName [dict get $net $node]
            if {($role eq "body" || ![dict exists $between $netName]) && ![named $netlist $netName]} {
                error "$where:[dict get $device line]: the $role of $name reaches no port, only net $netName"
            }
        }
    }

    # walk each chain from an end that is no net between segments
    set chains {}
    set seen {}
    foreach name [lsort [dict keys $segments]] {
        if {[dict exists $seen $name]} continue
        set device [dict get $segments $name]
        lassign [lmap node [lrange [dict get $device nodes] 0 1] {dict get $net $node}] a b

        # back to the first end
        set start $name
        set from $b
        set at $a
        set steps 0
        while {[dict exists $between $at] && $steps < [dict size $segments]} {
            set next [lindex [lsearch -all -inline -not -exact [dict get $between $at] $start] 0]
            if {$next eq ""} break
            set nodes [dict get $segments $next nodes]
            set far [dict get $net [lindex $nodes [expr {[dict get $net [lindex $nodes 0]] eq $at ? 1 : 0}]]]
            set start $next
            set from $at
            set at $far
            incr steps
        }

        # then forward to the other end
        set chain {}
        set inner {}
        set first $at
        set current $start
        set at $from
        while {1} {
            dict set seen $current {}
            lappend chain $current
            if {![dict exists $between $at]} break
            set next [lindex [lsearch -all -inline -not -exact [dict get $between $at] $current] 0]
            if {$next eq "" || [dict exists $seen $next]} break
            lappend inner $at
            set nodes [dict get $segments $next nodes]
            set at [dict get $net [lindex $nodes [expr {[dict get $net [lindex $nodes 0]] eq $at ? 1 : 0}]]]
            set current $next
        }
        lappend chains [dict create ends [list $first $at] segments [lmap item $chain {dict get $segments $item}] between $inner]
    }
    return $chains
}

# The chains of resistor segments grouped by model, length, b, the unordered pair of ends and
# the body net, each with the number of segments of each chain and their summed width.
proc structure::resistors {netlist} {
    set net [dict get $netlist net]
    set result {}
    foreach chain [chains $netlist] {
        set bins {}
        foreach device [dict get $chain segments] {
            set body [dict get $net [lindex [dict get $device nodes] 2]]
            set key [list [dict get $device model] [format %.4g [dict get $device l_um]] [dict get $device b] \
                [lsort [dict get $chain ends]] $body]
            if {![dict exists $bins $key]} {
                dict set bins $key [dict create count 0 w_um 0.0 devices {}]
            }
            dict with bins $key {
                incr count [dict get $device fingers]
                set w_um [expr {$w_um + [dict get $device w_um]}]
                lappend devices [dict get $device name]
            }
        }
        dict for {key bin} $bins {
            if {![dict exists $result $key]} {
                dict set result $key [dict create chains {} w_um 0.0 devices {}]
            }
            dict with result $key {
                lappend chains [dict get $bin count]
                set w_um [expr {$w_um + [dict get $bin w_um]}]
                lappend devices {*}[dict get $bin devices]
            }
        }
    }
    return $result
}

# Each net between two segments named by its chain's ends and its place along the chain, as
# VOUT/LDC_SHUNT:3, so that the nets of two netlists that Magic named apart can be compared.
proc structure::chain_nets {netlist} {
    set names {}
    foreach chain [chains $netlist] {
        lassign [lmap end [dict get $chain ends] {string toupper $end}] first last
        set between [dict get $chain between]
        if {[string compare $first $last] > 0} {
            lassign [list $last $first] first last
            set between [lreverse $between]
        }
        set index 0
        foreach name $between {
            dict set names $name "$first/$last:[incr index]"
        }
    }
    return $names
}

# an array or chain key as a designer reads it
proc structure::describe {key} {
    variable resistors
    if {[lindex $key 0] in $resistors} {
        lassign $key model l b ends body
        return "$model l=${l}u b=$b between [join $ends " and "], body $body"
    }
    lassign $key model l channel gate bulk
    return "$model l=${l}u between [join $channel " and "], gate $gate, bulk $bulk"
}

proc structure::chain_text {counts} {
    if {[llength $counts] == 1} {
        return "[lindex $counts 0] segment[expr {[lindex $counts 0] == 1 ? "" : "s"}]"
    }
    return "chains of [join [lrange $counts 0 end-1] ", "] and [lindex $counts end] segments"
}

# Differences between the ports, transistor arrays and resistor chains of two netlists, as
# messages. An empty list is a match.
proc structure::compare {expected actual} {
    set differences {}
    set expectedName "[dict get $expected path]"
    set actualName "[dict get $actual path]"
    set expectedPorts [lsort [lmap port [dict get $expected ports] {string toupper $port}]]
    set actualPorts [lsort [lmap port [dict get $actual ports] {string toupper $port}]]
    if {$expectedPorts ne $actualPorts} {
        lappend differences "ports [join $actualPorts {, }] in $actualName against [join $expectedPorts {, }] in $expectedName"
    }

    # transistors
    set want [normal [arrays $expected]]
    set have [normal [arrays $actual]]
    foreach key [lsort [dict keys $want]] {
        if {![dict exists $have $key]} {
            lappend differences "no [describe $key] in $actualName, $expectedName has [dict get $want $key fingers] fingers"
            continue
        }
        foreach figure {fingers w_um} unit {" fingers" " um"} {
            set a [dict get $want $key $figure]
            set b [dict get $have $key $figure]
            if {abs($a - $b) > 1e-6 * max(abs($a), 1.0)} {
                lappend differences "[describe $key]: [format %g $b]$unit in $actualName against [format %g $a]$unit in $expectedName"
            }
        }
    }
    foreach key [lsort [dict keys $have]] {
        if {![dict exists $want $key]} {
            lappend differences "[describe $key] with [dict get $have $key fingers] fingers in $actualName has no counterpart in $expectedName"
        }
    }

    # resistors
    set want [normal [resistors $expected]]
    set have [normal [resistors $actual]]
    foreach key [lsort [dict keys $want]] {
        if {![dict exists $have $key]} {
            lappend differences "no [describe $key] in $actualName, $expectedName has [chain_text [dict get $want $key chains]]"
            continue
        }
        set a [dict get $want $key chains]
        set b [dict get $have $key chains]
        if {$a ne $b} {
            lappend differences "[describe $key]: [chain_text $b] in $actualName against [chain_text $a] in $expectedName"
        }
        set a [dict get $want $key w_um]
        set b [dict get $have $key w_um]
        if {abs($a - $b) > 1e-6 * max(abs($a), 1.0)} {
            lappend differences "[describe $key]: [format %g $b] um in $actualName against [format %g $a] um in $expectedName"
        }
    }
    foreach key [lsort [dict keys $have]] {
        if {![dict exists $want $key]} {
            lappend differences "[describe $key] with [chain_text [dict get $have $key chains]] in $actualName has no counterpart in $expectedName"
        }
    }
    return $differences
}

# arrays and chains keyed by upper-case net names, since two netlists may spell a net differently
proc structure::normal {arrays} {
    variable resistors
    set result {}
    dict for {key array} $arrays {
        if {[lindex $key 0] in $resistors} {
            lassign $key model l b ends body
            set key [list $model $l $b [lsort [lmap end $ends {string toupper $end}]] [string toupper $body]]
            if {[dict exists $result $key]} {
                dict set result $key chains [concat [dict get $result $key chains] [dict get $array chains]]
                dict set result $key w_um [expr {[dict get $result $key w_um] + [dict get $array w_um]}]
            } else {
                dict set result $key $array
            }
            dict set result $key chains [lsort -integer [dict get $result $key chains]]
            continue
        }
        lassign $key model l channel gate bulk
        set key [list $model $l [lsort [lmap port $channel {string toupper $port}]] \
            [string toupper $gate] [string toupper $bulk]]
        if {[dict exists $result $key]} {
            dict set result $key fingers [expr {[dict get $result $key fingers] + [dict get $array fingers]}]
            dict set result $key w_um [expr {[dict get $result $key w_um] + [dict get $array w_um]}]
        } else {
            dict set result $key $array
        }
    }
    return $result
}
