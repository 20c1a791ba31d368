source [file join [file dirname [file normalize [info script]]] number.tcl]
source [file join [file dirname [file normalize [info script]]] .. extract spice_lines.tcl]

namespace eval structure {
    variable models {sg13_hv_nmos sg13_hv_pmos}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    variable terminals {drain gate source bulk}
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
                lappend devices [device $fields $where $number]
                foreach node [lrange $fields 1 4] {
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
    if {![llength $devices]} {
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
            set name [dict get $spelling [lindex [lsort $nodes] 0]]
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

# One transistor card: four nodes, a kit model, w and l, and fingers ng times m.
proc structure::device {fields where number} {
    variable models
    set name [lindex $fields 0]
    set first [lsearch -glob $fields *=*]
    if {$first < 0} {
        set first [llength $fields]
    }
    set model [string tolower [lindex $fields $first-1]]
    set nodes [lrange $fields 1 $first-2]
    if {$model ni $models} {
        error "$where:$number: device $name has model '[lindex $fields $first-1]', not [join $models " or "]"
    }
    if {[llength $nodes] != 4} {
        error "$where:$number: device $name has [llength $nodes] nodes, $model needs drain, gate, source and bulk"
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
    foreach key {ng m} {
        if {[dict exists $parameters $key]} {
            set amount [dict get $parameters $key]
            if {$amount < 1 || $amount != round($amount)} {
                error "$where:$number: device $name: $key=[dict get $parameters $key] is not a whole count"
            }
            set count [expr {$count * int(round($amount))}]
        }
    }
    set multiplier [expr {[dict exists $parameters m] ? int(round([dict get $parameters m])) : 1}]
    return [dict create name $name model $model nodes [lmap node $nodes {string tolower $node}] \
        w_um [expr {[dict get $parameters w] * 1e6 * $multiplier}] l_um [expr {[dict get $parameters l] * 1e6}] \
        fingers $count line $number]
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

# The devices grouped by model, length, the unordered pair of channel ports, the gate port and
# the bulk port, each with its fingers and summed width. Every terminal must reach a port.
proc structure::arrays {netlist} {
    variable terminals
    set where "[dict get $netlist prefix]: [dict get $netlist path]"
    set net [dict get $netlist net]
    set portKey [dict get $netlist portKey]
    set arrays {}
    foreach device [dict get $netlist devices] {
        set ports {}
        foreach node [dict get $device nodes] terminal $terminals {
            set name [dict get $net $node]
            if {![dict exists $portKey [string tolower $name]]} {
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

# an array key as a designer reads it
proc structure::describe {key} {
    lassign $key model l channel gate bulk
    return "$model l=${l}u between [join $channel " and "], gate $gate, bulk $bulk"
}

# Differences between the ports and arrays of two netlists, as messages. An empty list is a match.
proc structure::compare {expected actual} {
    set differences {}
    set expectedName "[dict get $expected path]"
    set actualName "[dict get $actual path]"
    set expectedPorts [lsort [lmap port [dict get $expected ports] {string toupper $port}]]
    set actualPorts [lsort [lmap port [dict get $actual ports] {string toupper $port}]]
    if {$expectedPorts ne $actualPorts} {
        lappend differences "ports [join $actualPorts {, }] in $actualName against [join $expectedPorts {, }] in $expectedName"
    }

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
    return $differences
}

# arrays keyed by upper-case port names, since two netlists may spell a port differently
proc structure::normal {arrays} {
    set result {}
    dict for {key array} $arrays {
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
