source [file join [file dirname [file normalize [info script]]] .. extract star_mesh.tcl]
source [file join [file dirname [file normalize [info script]]] .. extract spice_lines.tcl]

namespace eval path_resistance {
    variable models {sg13_hv_nmos sg13_hv_pmos}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}

    # bridge transistors by model, gate net and channel nets
    variable rectifier_transistors {
        MP1 {sg13_hv_pmos VOUT RFP VOUT}
        MP2 {sg13_hv_pmos VOUT RFN VOUT}
        MN1 {sg13_hv_nmos RFN RFP VSS}
        MN2 {sg13_hv_nmos RFP RFN VSS}
    }
    variable rectifier_paths {
        "RFP high" {MP1 RFP MP1 VOUT MN2 VSS MN2 RFN}
        "RFN high" {MP2 RFN MP2 VOUT MN1 VSS MN1 RFP}
    }
}

# a SPICE number with an optional scale suffix
proc path_resistance::value {text} {
    variable suffixes
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "'$text' is not a number"
    }

    # scan reads 010 as ten where expr would read it as octal
    scan $number %g number
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return $number
    }
    if {![dict exists $suffixes $suffix]} {
        error "'$text' has an unknown suffix '$suffix'"
    }
    return [expr {$number * [dict get $suffixes $suffix]}]
}

proc path_resistance::read {path} {
    if {![file exists $path]} {
        error "path resistance: $path: no such file"
    }
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "path resistance: cannot read $path"
    }
    if {[catch {::read $channel} text]} {
        close $channel
        error "path resistance: cannot read $path: $text"
    }
    close $channel
    return [parse $text $path]
}

# The netlist is a dict. Node names are kept in lower case as SPICE compares them, and a
# net is named by its port as the .subckt line spells it, else by its smallest node.
proc path_resistance::parse {text path} {
    variable models

    set lines [spice_lines::logical $text "path resistance: $path"]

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
        error "path resistance: $path: no .subckt"
    }
    lassign [lindex $lines $start] number line
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 2} {
        error "path resistance: $path:$number: a .subckt without a name"
    }
    set subckt [lindex $fields 1]
    set ports [lrange $fields 2 end]
    set portKey {}
    foreach port $ports {
        if {[string first = $port] >= 0} {
            error "path resistance: $path:$number: cannot read the port '$port'"
        }
        dict set portKey [string tolower $port] $port
    }

    # elements
    set resistors {}
    set devices {}
    set spelling {}
    set ended 0
    foreach item [lrange $lines [expr {$start + 1}] end] {
        lassign $item number line
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set letter [string tolower [string index $name 0]]
        switch -- $letter {
            . {
                if {[string equal -nocase $name .ends]} {
                    set ended 1
                    break
                }
                error "path resistance: $path:$number: cannot read '$line' inside subckt $subckt"
            }
            r {
                if {[llength $fields] < 4} {
                    error "path resistance: $path:$number: resistor $name has no value"
                }
                if {[llength $fields] > 4} {
                    error "path resistance: $path:$number: cannot read resistor $name, '$line' has fields after the value"
                }
                lassign $fields - a b text
                if {[catch {value $text} ohms]} {
                    error "path resistance: $path:$number: resistor $name: $ohms"
                }
                if {$ohms < 0} {
                    error "path resistance: $path:$number: resistor $name has a negative value $text"
                }
                foreach node [list $a $b] {
                    if {![dict exists $spelling [string tolower $node]]} {
                        dict set spelling [string tolower $node] $node
                    }
                }
                lappend resistors [list [string tolower $a] [string tolower $b] $ohms $number $name]
            }
            c {}
            x {
                set first [lsearch -glob $fields *=*]
                if {$first < 0} {
                    set first [llength $fields]
                }
                set model [string tolower [lindex $fields $first-1]]
                set nodes [lrange $fields 1 $first-2]
                if {$model ni $models} {
                    error "path resistance: $path:$number: device $name has model '[lindex $fields $first-1]', not [join $models " or "]"
                }
                if {[llength $nodes] != 4} {
                    error "path resistance: $path:$number: device $name has [llength $nodes] nodes, $model needs drain, gate, source and bulk"
                }
                set count 1
                foreach parameter [lrange $fields $first end] {
                    if {![regexp {^([^=]+)=(.*)$} $parameter -> key text]} {
                        error "path resistance: $path:$number: device $name: cannot read '$parameter'"
                    }
                    if {[string equal -nocase $key m]} {
                        if {[catch {value $text} count] || $count < 1 || $count != round($count)} {
                            error "path resistance: $path:$number: device $name: m=$text is not a whole count"
                        }
                        set count [expr {int(round($count))}]
                    }
                }
                foreach node $nodes {
                    if {![dict exists $spelling [string tolower $node]]} {
                        dict set spelling [string tolower $node] $node
                    }
                }
                lappend devices [dict create name $name model $model \
                    nodes [lmap node $nodes {string tolower $node}] fingers $count line $number]
            }
            default {
                error "path resistance: $path:$number: unknown element letter '[string index $name 0]' in '$line'"
            }
        }
    }
    if {!$ended} {
        error "path resistance: $path: subckt $subckt has no .ends"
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
            error "path resistance: $path: ports [join $held " and "] are joined through resistors"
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

    return [dict create path $path subckt $subckt ports $ports portKey $portKey \
        resistors $resistors devices $devices net $net netKey $netKey members $members]
}

proc path_resistance::find_root {arrayName node} {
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

# a net name as the netlist spells it
proc path_resistance::net_name {netlist net} {
    set key [string tolower $net]
    if {[dict exists $netlist netKey $key]} {
        return [dict get $netlist netKey $key]
    }
    return $net
}

# A port must be on the .subckt line and on a resistor or device of the body.
proc path_resistance::require_port {netlist port} {
    set key [string tolower $port]
    if {![dict exists $netlist portKey $key]} {
        error "path resistance: [dict get $netlist path]: port $port is not on the .subckt line of [dict get $netlist subckt]"
    }
    if {![dict exists $netlist net $key]} {
        error "path resistance: [dict get $netlist path]: port $port of [dict get $netlist subckt] reaches no resistor or device"
    }
    return [dict get $netlist portKey $key]
}

# Fingers of one model with the same gate net and the same unordered pair of channel
# nets form a transistor. Magic may swap drain and source from finger to finger.
proc path_resistance::transistors {netlist} {
    set path [dict get $netlist path]
    set net [dict get $netlist net]
    set portKey [dict get $netlist portKey]
    set groups {}
    foreach device [dict get $netlist devices] {
        lassign [dict get $device nodes] drain gate source
        foreach node [list $drain $source] terminal {drain source} {
            set name [dict get $net $node]
            if {![dict exists $portKey [string tolower $name]]} {
                error "path resistance: $path:[dict get $device line]: the $terminal of [dict get $device name] reaches no port, only net $name"
            }
        }
        set drainNet [dict get $net $drain]
        set sourceNet [dict get $net $source]
        set key [list [dict get $device model] [dict get $net $gate] [lsort [list $drainNet $sourceNet]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create model [lindex $key 0] gate [lindex $key 1] \
                channel [lindex $key 2] fingers 0 devices {} terminals {}]
        }
        set group [dict get $groups $key]
        dict incr group fingers [dict get $device fingers]
        dict lappend group devices [dict get $device name]
        set terminals [dict get $group terminals]
        dict lappend terminals $drainNet $drain
        dict lappend terminals $sourceNet $source
        dict set group terminals $terminals
        dict set groups $key $group
    }
    set result {}
    foreach key [lsort [dict keys $groups]] {
        lappend result [dict get $groups $key]
    }
    return $result
}

proc path_resistance::find_transistor {netlist transistors model gate netA netB} {
    set gate [net_name $netlist $gate]
    set channel [lsort [list [net_name $netlist $netA] [net_name $netlist $netB]]]
    foreach transistor $transistors {
        if {[dict get $transistor model] eq [string tolower $model]
                && [dict get $transistor gate] eq $gate
                && [dict get $transistor channel] eq $channel} {
            return $transistor
        }
    }
    error "path resistance: [dict get $netlist path]: no $model transistor with gate $gate between [join $channel " and "]"
}

# Effective resistance from the port node to all terminal nodes of the transistor on
# that net, shorted together, with every other node of the net floating.
proc path_resistance::terminal_resistance {netlist net transistor} {
    set port [require_port $netlist $net]
    if {![dict exists $transistor terminals $port]} {
        error "path resistance: [dict get $netlist path]: the [dict get $transistor model] transistor with gate [dict get $transistor gate] has no terminal on $port"
    }
    set terminals [dict get $transistor terminals $port]
    set resistors [dict get $netlist resistors]
    set edges {}
    if {[dict exists $netlist members $port]} {
        foreach index [dict get $netlist members $port] {
            lassign [lindex $resistors $index] a b ohms line name
            if {$ohms == 0} {
                error "path resistance: [dict get $netlist path]:$line: resistor $name on net $port is zero, which a solved net does not take"
            }
            lappend edges $a $b [expr {1.0 / $ohms}]
        }
    }
    if {[catch {effective $edges [string tolower $port] $terminals} ohms]} {
        error "path resistance: [dict get $netlist path]: net $port: $ohms"
    }
    if {!($ohms >= 0.0 && $ohms < Inf)} {
        error "path resistance: [dict get $netlist path]: net $port: the solve gave $ohms ohm"
    }
    return $ohms
}

# Star-mesh elimination of the floating nodes until only the source and the shorted sink remain.
proc path_resistance::effective {edges source sinks} {
    set sink \x00sink
    foreach node $sinks {
        set mapped($node) $sink
    }
    if {[info exists mapped($source)]} {
        return 0.0
    }

    # conductance graph
    foreach {a b g} $edges {
        if {[info exists mapped($a)]} { set a $sink }
        if {[info exists mapped($b)]} { set b $sink }
        if {$a eq $b} continue
        if {[info exists adjacent($a)] && [dict exists $adjacent($a) $b]} {
            set g [expr {$g + [dict get $adjacent($a) $b]}]
        }
        dict set adjacent($a) $b $g
        dict set adjacent($b) $a $g
    }
    if {![info exists adjacent($source)] || ![info exists adjacent($sink)]} {
        error "no resistor path from the port to the terminals"
    }

    star_mesh::eliminate adjacent [dict create $source {} $sink {}]

    if {![dict exists $adjacent($source) $sink]} {
        error "no resistor path from the port to the terminals"
    }
    return [expr {1.0 / [dict get $adjacent($source) $sink]}]
}

# Table rows for every transistor and channel net, then the sum of each path and the
# worse of them against the limit. Returns a dict of text, worst path, ohms and verdict.
proc path_resistance::report {netlist bridge paths limit} {
    # bridge ports
    foreach {role spec} $bridge {
        lassign $spec model gate netA netB
        foreach port [list $gate $netA $netB] {
            require_port $netlist $port
        }
    }

    # bridge transistors
    set transistors [transistors $netlist]
    set roles {}
    set roleOf {}
    foreach {role spec} $bridge {
        if {[catch {find_transistor $netlist $transistors {*}$spec} transistor]} {
            error "$transistor, the $role of the bridge"
        }
        dict set roles $role $transistor
        dict set roleOf [list [dict get $transistor model] [dict get $transistor gate] [dict get $transistor channel]] $role
    }

    # table
    set lines {}
    lappend lines "path resistance: [dict get $netlist path], subckt [dict get $netlist subckt]"
    lappend lines [format "%-5s %-13s %-8s %-12s %-8s %7s %14s" role model gate channel net fingers resistance_ohm]
    set solved {}
    foreach transistor $transistors {
        set key [list [dict get $transistor model] [dict get $transistor gate] [dict get $transistor channel]]
        set role -
        if {[dict exists $roleOf $key]} {
            set role [dict get $roleOf $key]
        }
        foreach net [lsort -unique [dict get $transistor channel]] {
            set ohms [terminal_resistance $netlist $net $transistor]
            dict set solved [list $key $net] $ohms
            lappend lines [format "%-5s %-13s %-8s %-12s %-8s %7d %14.6f" $role \
                [dict get $transistor model] [dict get $transistor gate] \
                [join [dict get $transistor channel] -] $net [dict get $transistor fingers] $ohms]
        }
    }

    # paths
    set worst ""
    set worstOhms 0.0
    foreach {name parts} $paths {
        set sum 0.0
        set terms {}
        foreach {role net} $parts {
            set transistor [dict get $roles $role]
            set key [list [dict get $transistor model] [dict get $transistor gate] [dict get $transistor channel]]
            set net [net_name $netlist $net]
            if {[dict exists $solved [list $key $net]]} {
                set ohms [dict get $solved [list $key $net]]
            } else {
                set ohms [terminal_resistance $netlist $net $transistor]
            }
            set sum [expr {$sum + $ohms}]
            lappend terms [format "%s at %s %.6f" $role $net $ohms]
        }
        lappend lines [format "path %s: %s = %.6f ohm" $name [join $terms " + "] $sum]
        if {$worst eq "" || $sum > $worstOhms} {
            set worst $name
            set worstOhms $sum
        }
    }
    if {$worst eq ""} {
        error "path resistance: no conduction path to judge"
    }
    set verdict [expr {$worstOhms <= $limit ? "PASS" : "FAIL"}]
    lappend lines [format "worse path: %s, %.6f ohm against a limit of %g ohm: %s" $worst $worstOhms $limit $verdict]
    return [dict create text [join $lines \n] worst $worst ohms $worstOhms verdict $verdict]
}

# command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 0] ne "-limit"} {
        puts stderr "usage: tclsh checks/path_resistance.tcl -limit OHMS NETLIST"
        exit 1
    }
    lassign $argv - limit path
    if {[catch {path_resistance::value $limit} ohms] || $ohms <= 0} {
        puts stderr "path resistance: the limit '$limit' is not a positive number of ohms"
        exit 1
    }
    if {[catch {
        path_resistance::report [path_resistance::read $path] \
            $path_resistance::rectifier_transistors $path_resistance::rectifier_paths $ohms
    } result]} {
        puts stderr $result
        exit 1
    }
    puts [dict get $result text]
    exit [expr {[dict get $result verdict] eq "PASS" ? 0 : 1}]
}
