source [file join [file dirname [file normalize [info script]]] .. extract star_mesh.tcl]
source [file join [file dirname [file normalize [info script]]] .. engine structure.tcl]

namespace eval path_resistance {
    variable prefix "path resistance"
    variable terminals {drain gate source bulk}

    # The bridge transistors by the schematic's device names, each with the port of every
    # terminal. The schematic must hold exactly these four devices, connected so.
    variable rectifier_transistors {
        MP1 {model sg13_hv_pmos drain VOUT gate VOUT source RFP bulk VOUT}
        MP2 {model sg13_hv_pmos drain VOUT gate VOUT source RFN bulk VOUT}
        MN1 {model sg13_hv_nmos drain RFP gate RFN source VSS bulk VSS}
        MN2 {model sg13_hv_nmos drain RFN gate RFP source VSS bulk VSS}
    }

    # conduction path of each half period
    variable rectifier_paths {
        "RFP high" {MP1 RFP MP1 VOUT MN2 VSS MN2 RFN}
        "RFN high" {MP2 RFN MP2 VOUT MN1 VSS MN1 RFP}
    }

    # schematic instances of the limiters, whose devices are no part of the conduction path
    variable limiter_instances {^X(LDC|LRFP|LRFN)_}
}

proc path_resistance::read {path} {
    variable prefix
    return [structure::read $path $prefix]
}

proc path_resistance::where {netlist} {
    return "[dict get $netlist prefix]: [dict get $netlist path]"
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
        error "[where $netlist]: port $port is not on the .subckt line of [dict get $netlist subckt]"
    }
    if {![dict exists $netlist net $key]} {
        error "[where $netlist]: port $port of [dict get $netlist subckt] reaches no resistor or device"
    }
    return [dict get $netlist portKey $key]
}

# The arrays of structure::arrays, each with the nodes of its terminals: channel nodes by the
# port they reach, since Magic may swap drain and source from finger to finger, and the gate
# and bulk nodes under their one port. A terminal that reaches no port fails there.
proc path_resistance::transistors {netlist} {
    set net [dict get $netlist net]
    set byName {}
    foreach device [dict get $netlist devices] {
        dict set byName [dict get $device name] $device
    }

    set arrays [structure::arrays $netlist]
    set result {}
    foreach key [lsort [dict keys $arrays]] {
        lassign $key model l channel gate bulk
        set array [dict get $arrays $key]
        set channelNodes {}
        set gateNodes {}
        set bulkNodes {}
        set lines {}
        foreach name [dict get $array devices] {
            set device [dict get $byName $name]
            lassign [dict get $device nodes] drainNode gateNode sourceNode bulkNode
            dict lappend channelNodes [dict get $net $drainNode] $drainNode
            dict lappend channelNodes [dict get $net $sourceNode] $sourceNode
            lappend gateNodes $gateNode
            lappend bulkNodes $bulkNode
            lappend lines [dict get $device line]
        }
        set terminals [dict create channel $channelNodes gate [dict create $gate $gateNodes] \
            bulk [dict create $bulk $bulkNodes]]
        lappend result [dict create key $key model $model l_um $l gate $gate bulk $bulk channel $channel \
            fingers [dict get $array fingers] w_um [dict get $array w_um] devices [dict get $array devices] \
            line [tcl::mathfunc::min {*}$lines] terminals $terminals]
    }
    return $result
}

proc path_resistance::describe {transistor} {
    set devices [dict get $transistor devices]
    set fingers [dict get $transistor fingers]
    set text "[structure::describe [dict get $transistor key]], $fingers finger[expr {$fingers == 1 ? "" : "s"}]"
    if {[llength $devices] == 1} {
        return "$text, device [lindex $devices 0]"
    }
    return "$text, devices [lindex $devices 0] and [expr {[llength $devices] - 1}] more"
}

# The transistor of one model, gate port and unordered pair of channel ports, and of the bulk
# port where one is given. Two candidates fail, since the solve would see only one of them.
proc path_resistance::find_transistor {netlist transistors model gate netA netB {bulk ""}} {
    set gate [net_name $netlist $gate]
    set channel [lsort [list [net_name $netlist $netA] [net_name $netlist $netB]]]
    set found {}
    foreach transistor $transistors {
        if {[dict get $transistor model] eq [string tolower $model]
                && [dict get $transistor gate] eq $gate
                && [dict get $transistor channel] eq $channel
                && ($bulk eq "" || [dict get $transistor bulk] eq [net_name $netlist $bulk])} {
            lappend found $transistor
        }
    }
    set what "$model transistor with gate $gate"
    if {$bulk ne ""} {
        append what " and bulk [net_name $netlist $bulk]"
    }
    append what " between [join $channel " and "]"
    if {![llength $found]} {
        error "[where $netlist]: no $what"
    }
    if {[llength $found] > 1} {
        error "[where $netlist]: [llength $found] transistors are the $what: [join [lmap transistor $found {describe $transistor}] {, and }]"
    }
    return [lindex $found 0]
}

# Effective resistance from the port node to all nodes of one terminal of the transistor on
# that net, shorted together, with every other node of the net floating. The terminal is
# channel for the drain and source nodes on the port, else gate or bulk.
proc path_resistance::terminal_resistance {netlist net transistor {terminal channel}} {
    set port [require_port $netlist $net]
    if {![dict exists $transistor terminals $terminal $port]} {
        error "[where $netlist]: the [dict get $transistor model] transistor with gate [dict get $transistor gate] has no [expr {$terminal eq "channel" ? "channel terminal" : $terminal}] on $port"
    }
    set nodes [dict get $transistor terminals $terminal $port]
    set resistors [dict get $netlist resistors]
    set edges {}
    if {[dict exists $netlist members $port]} {
        foreach index [dict get $netlist members $port] {
            lassign [lindex $resistors $index] a b ohms line name
            if {$ohms == 0} {
                error "[where $netlist]:$line: resistor $name on net $port is zero, which a solved net does not take"
            }
            lappend edges $a $b [expr {1.0 / $ohms}]
        }
    }
    if {[catch {effective $edges [string tolower $port] $nodes} ohms]} {
        error "[where $netlist]: net $port: $ohms"
    }
    if {![number::finite $ohms] || $ohms < 0.0} {
        error "[where $netlist]: net $port: the solve gave $ohms ohm"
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

# Each role of the bridge must be the schematic device X<role>, connected as the table says,
# and the schematic may hold no other device but those of the limiters. Returns the keys of
# the limiters' transistor arrays.
proc path_resistance::check_schematic {schematic bridge} {
    variable limiter_instances
    set where [where $schematic]
    set net [dict get $schematic net]
    set byName {}
    foreach device [dict get $schematic devices] {
        dict set byName [string tolower [dict get $device name]] $device
    }

    foreach {role spec} $bridge {
        set key [string tolower X$role]
        if {![dict exists $byName $key]} {
            error "$where: no device X$role, the $role of the bridge"
        }
        set device [dict get $byName $key]
        set ports [lmap node [dict get $device nodes] {string toupper [dict get $net $node]}]
        lassign $ports drain gate source bulk
        set have [list [dict get $device model] [lsort [list $drain $source]] $gate $bulk]
        set want [list [dict get $spec model] [lsort [list [dict get $spec drain] [dict get $spec source]]] \
            [dict get $spec gate] [dict get $spec bulk]]
        if {$have ne $want} {
            error "$where:[dict get $device line]: [dict get $device name] is [connection {*}$have], where the $role of the bridge is [connection {*}$want]"
        }
        dict unset byName $key
    }
    set limiter {}
    dict for {key device} $byName {
        if {![regexp -nocase $limiter_instances [dict get $device name]]} {
            error "$where:[dict get $device line]: device [dict get $device name] is no transistor of the bridge, which holds [join [dict keys $bridge] {, }]"
        }
        dict set limiter [dict get $device name] $device
    }

    # A limiter transistor wired as a finger of the bridge would be counted as one.
    set limiterKeys {}
    dict for {key array} [structure::arrays $schematic] {
        set ours {}
        set theirs {}
        foreach name [dict get $array devices] {
            if {[dict exists $limiter $name]} {
                lappend ours $name
            } else {
                lappend theirs $name
            }
        }
        if {![llength $ours]} continue
        if {[llength $theirs]} {
            error "$where: [join $ours {, }] of the limiters [expr {[llength $ours] == 1 ? "is" : "are"}] connected as [join $theirs {, }] of the bridge"
        }
        lappend limiterKeys $key
    }
    return $limiterKeys
}

# an array key with its nets in upper case, as structure::normal keys it
proc path_resistance::normal_key {key} {
    lassign $key model l channel gate bulk
    return [list $model $l [lsort [lmap net $channel {string toupper $net}]] [string toupper $gate] [string toupper $bulk]]
}

proc path_resistance::connection {model channel gate bulk} {
    return "$model between [join $channel " and "], gate $gate, bulk $bulk"
}

# Table rows for every terminal of every transistor, then the sum of each path and the worse
# of them against the limit. Returns a dict of text, worst path, ohms and verdict.
proc path_resistance::report {netlist schematic bridge paths limit} {
    variable terminals
    variable prefix

    # bridge ports
    foreach {role spec} $bridge {
        foreach terminal $terminals {
            require_port $netlist [dict get $spec $terminal]
        }
    }

    # the schematic, then the transistors of the netlist, every terminal on its port
    set limiterKeys [lmap key [check_schematic $schematic $bridge] {normal_key $key}]
    set transistors [transistors $netlist]

    # a transistor for each role and a role for each transistor
    set roles {}
    set roleOf {}
    foreach {role spec} $bridge {
        dict with spec {
            if {[catch {find_transistor $netlist $transistors $model $gate $drain $source $bulk} transistor]} {
                error "$transistor, the $role of the bridge"
            }
        }
        dict set roles $role $transistor
        dict set roleOf [dict get $transistor key] $role
    }
    set limiters {}
    foreach transistor $transistors {
        if {[dict exists $roleOf [dict get $transistor key]]} continue
        if {[normal_key [dict get $transistor key]] in $limiterKeys} {
            lappend limiters $transistor
            continue
        }
        error "[where $netlist]:[dict get $transistor line]: no role of the bridge takes the [describe $transistor]"
    }

    # fingers and widths against the schematic
    set differences [structure::compare $schematic $netlist]
    if {[llength $differences]} {
        error [join [lmap difference $differences {string cat [dict get $netlist prefix] ": " $difference}] \n]
    }

    # table
    set lines {}
    lappend lines "$prefix: [dict get $netlist path], subckt [dict get $netlist subckt], schematic [dict get $schematic path]"
    lappend lines [format "%-5s %-13s %-8s %-8s %7s %14s" role model terminal net fingers resistance_ohm]
    set solved {}
    set resistances {}
    foreach {role spec} $bridge {
        set transistor [dict get $roles $role]
        foreach terminal {drain source gate bulk} {
            set net [net_name $netlist [dict get $spec $terminal]]
            set kind [expr {$terminal in {drain source} ? "channel" : $terminal}]
            set ohms [terminal_resistance $netlist $net $transistor $kind]
            dict set resistances [list $role $terminal] $ohms
            if {$kind eq "channel"} {
                dict set solved [list $role $net] $ohms
            }
            lappend lines [format "%-5s %-13s %-8s %-8s %7d %14.6f" $role [dict get $transistor model] \
                $terminal $net [dict get $transistor fingers] $ohms]
        }
    }
    lappend lines "gate and bulk rows are reported only, the limit holds the sum of the drain and source rows along each path"
    foreach transistor $limiters {
        lappend lines "limiter, not on a path: [describe $transistor]"
    }

    # paths
    set worst ""
    set worstOhms 0.0
    foreach {name parts} $paths {
        set sum 0.0
        set terms {}
        foreach {role net} $parts {
            set net [net_name $netlist $net]
            if {![dict exists $solved [list $role $net]]} {
                error "$prefix: path $name takes the $role at $net, which is neither its drain nor its source"
            }
            set ohms [dict get $solved [list $role $net]]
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
        error "$prefix: no conduction path to judge"
    }
    set verdict [expr {$worstOhms <= $limit ? "PASS" : "FAIL"}]
    lappend lines [format "worse path: %s, %.6f ohm against a limit of %g ohm: %s" $worst $worstOhms $limit $verdict]
    return [dict create text [join $lines \n] worst $worst ohms $worstOhms verdict $verdict \
        resistances $resistances]
}

# command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh checks/path_resistance.tcl -limit OHMS -schematic SCHEMATIC.spice NETLIST"
    set options {}
    set rest $argv
    while {[llength $rest] > 1 && [lindex $rest 0] in {-limit -schematic}} {
        set rest [lassign $rest option value]
        if {[dict exists $options $option]} {
            puts stderr $usage
            exit 1
        }
        dict set options $option $value
    }
    if {[llength $rest] != 1 || [dict size $options] != 2} {
        puts stderr $usage
        exit 1
    }
    set path [lindex $rest 0]
    set limit [dict get $options -limit]
    if {[catch {structure::value $limit} ohms] || $ohms <= 0} {
        puts stderr "path resistance: the limit '$limit' is not a positive number of ohms"
        exit 1
    }
    if {[catch {
        path_resistance::report [path_resistance::read $path] [path_resistance::read [dict get $options -schematic]] \
            $path_resistance::rectifier_transistors $path_resistance::rectifier_paths $ohms
    } result]} {
        puts stderr $result
        exit 1
    }
    puts [dict get $result text]
    exit [expr {[dict get $result verdict] eq "PASS" ? 0 : 1}]
}
