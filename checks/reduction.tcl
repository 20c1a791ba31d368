source [file join [file dirname [file normalize [info script]]] .. engine spice.tcl]
source [file join [file dirname [file normalize [info script]]] .. engine limits.tcl]
source [file join [file dirname [file normalize [info script]]] .. engine structure.tcl]
source [file join [file dirname [file normalize [info script]]] .. engine checksum.tcl]
source [file join [file dirname [file normalize [info script]]] path_resistance.tcl]

namespace eval reduction {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # figure, kind of tolerance and its size
    variable tolerances {
        vout_v    absolute 2e-3
        pce_pct   absolute 0.3
        ripple_mv relative 0.10
    }

    # the row of the limits file that bounds the drift of each run
    variable drift_row steady_state
    variable drift_figure steady.drift_mv

    # Signoff extracts a GDS that it flattens itself, and on it Magic's extresist reads up to
    # 2 % apart from the extraction of the tiled GDS that the reduced netlist is made from, in
    # the resistance from a port to a transistor's terminals, and more on some larger arrays.
    # The reduced netlist is held to that extraction of its own far more tightly.
    variable wiring_tolerance 0.03
    variable own_tolerance 0.005

    # capacitance between two ports, relative and absolute
    variable capacitance_tolerance {5e-4 1e-18}

    # figures that each run must print
    variable required {vout_v ripple_mv pce_pct drift_mv steady_periods steady_cpu_s}

    # The limit bench runs at the amplitude of the stress row's conditions and no load, and
    # its highest device stress may differ by 10 mV between the two netlists.
    variable limit_row device_stress
    variable limit_figure limit.vstress_max_v
    variable stress_tolerance 10e-3
    variable limit_required {vout_max_v vstress_max_v limit_drift_mv limit_periods limit_cpu_s}
}

# One figure of a run, which must be a finite number. netlist, when given, is named in the message.
proc reduction::figure {figures name which {netlist ""}} {
    set source "the $which netlist"
    if {$netlist ne ""} {
        append source " $netlist"
    }
    if {![dict exists $figures $name]} {
        error "reduction: $source gave no figure $name"
    }
    set value [dict get $figures $name]
    if {![number::finite $value]} {
        error "reduction: $source gave $name '$value', not a finite number"
    }
    return $value
}

# The bounds of the drift row of a limits file, as {file PATH row NAME bounds {max VALUE ...}}.
proc reduction::drift_limit {path} {
    variable drift_row
    variable drift_figure
    set row [limits::row [limits::read $path] $drift_row $path]
    set at "reduction: $path:[dict get $row @line]: row $drift_row"

    if {![dict exists $row figure]} {
        error "$at names no figure"
    }
    if {[dict get $row figure] ne $drift_figure} {
        error "$at holds figure '[dict get $row figure]', not $drift_figure"
    }
    if {[dict exists $row unit] && [dict get $row unit] ne "mV"} {
        error "$at gives unit '[dict get $row unit]', not mV"
    }

    # bounds
    set bounds {}
    foreach sense {max min} {
        if {![dict exists $row $sense]} continue
        set value [dict get $row $sense]
        if {![number::finite $value]} {
            error "$at: the bound $sense is '$value', not a number"
        }
        dict set bounds $sense [expr {double($value)}]
    }
    if {![dict size $bounds]} {
        error "$at has no bound, neither max nor min"
    }
    return [dict create file $path row $drift_row bounds $bounds]
}

# Each figure of the reduced netlist against the full one, and the drift of each against the
# limit. Returns the table, the failures and the verdict.
proc reduction::compare {reduced full drift {netlists {}}} {
    variable tolerances
    set names [dict merge {reduced "" full ""} $netlists]
    set lines [list [format "%-12s %12s %12s %12s %12s  %s" figure reduced full difference limit verdict]]
    set failures {}
    foreach {name kind size} $tolerances {
        set ours [figure $reduced $name reduced [dict get $names reduced]]
        set theirs [figure $full $name full [dict get $names full]]
        if {$kind eq "absolute"} {
            set difference [expr {$ours - $theirs}]
        } else {
            if {$theirs == 0} {
                error "reduction: the full netlist gave $name 0, so no relative difference exists"
            }
            set difference [expr {($ours - $theirs) / abs($theirs)}]
        }
        set pass [expr {abs($difference) <= $size}]
        if {!$pass} {
            lappend failures "reduction: $name differs by [format %.4g $difference] between the reduced and the full netlist, more than [format %g $size]"
        }
        if {$kind eq "absolute"} {
            lappend lines [format "%-12s %12.6g %12.6g %12.4g %12.4g  %s" $name $ours $theirs $difference $size [expr {$pass ? "pass" : "FAIL"}]]
        } else {
            lappend lines [format "%-12s %12.6g %12.6g %11.3f%% %11.3g%%  %s" $name $ours $theirs \
                [expr {100 * $difference}] [expr {100 * $size}] [expr {$pass ? "pass" : "FAIL"}]]
        }
    }

    # drift of each run
    set values {}
    set pass 1
    foreach which {reduced full} figures [list $reduced $full] {
        set value [figure $figures drift_mv $which [dict get $names $which]]
        lappend values $value
        dict for {sense bound} [dict get $drift bounds] {
            if {$sense eq "max" ? $value <= $bound : $value >= $bound} continue
            set pass 0
            lappend failures [format "reduction: drift_mv of the %s run is %g mV, %s the limit %s = %g mV of row %s in %s" \
                $which $value [expr {$sense eq "max" ? "over" : "under"}] $sense $bound [dict get $drift row] [dict get $drift file]]
        }
    }
    set limit [join [lmap {sense bound} [dict get $drift bounds] {format "%s %g" $sense $bound}] ", "]
    lappend lines [format "%-12s %12.6g %12.6g %12s %12s  %s" drift_mv {*}$values "" $limit [expr {$pass ? "pass" : "FAIL"}]]

    return [dict create lines $lines failures $failures verdict [expr {[llength $failures] ? "FAIL" : "PASS"}]]
}

# The parameters of the limit bench at a corner: the corner's own, with the amplitude of the
# stress row's conditions and no load.
proc reduction::limit_params {path corner} {
    variable limit_row
    variable limit_figure
    set params [spice::corner_params $path $corner]
    set row [limits::row [limits::read $path] $limit_row $path]
    set at "reduction: $path:[dict get $row @line]: row $limit_row"
    if {![dict exists $row figure] || [dict get $row figure] ne $limit_figure} {
        error "$at does not hold figure $limit_figure"
    }
    if {![dict exists $row at] || [catch {dict size [dict get $row at]}]} {
        error "$at gives no table of conditions 'at'"
    }
    set conditions [dict get $row at]
    if {![dict exists $conditions vdd] || ![number::finite [dict get $conditions vdd]]} {
        error "$at gives no amplitude vdd"
    }
    set loads [expr {[dict exists $conditions iload] ? [dict get $conditions iload] : {}}]
    set unloaded 0
    foreach load $loads {
        if {[number::finite $load] && $load == 0} {
            set unloaded 1
        }
    }
    if {!$unloaded} {
        error "$at has no condition at no load, iload 0"
    }
    dict set params vdd [expr {double([dict get $conditions vdd])}]
    dict set params iload 0.0
    return $params
}

# Whether the schematic holds a device of a limiter, for which the limit bench is run.
proc reduction::has_limiters {schematic} {
    foreach device [dict get [structure::read $schematic reduction] devices] {
        if {[regexp -nocase $path_resistance::limiter_instances [dict get $device name]]} {
            return 1
        }
    }
    return 0
}

# vstress_max_v of the limit bench, reduced against full, with vout_max_v and the drift beside
# it. Returns the table, the failures and the verdict.
proc reduction::stress {reduced full {netlists {}}} {
    variable stress_tolerance
    variable limit_required
    set names [dict merge {reduced "" full ""} $netlists]
    foreach which {reduced full} figures [list $reduced $full] {
        foreach name $limit_required {
            figure $figures $name $which [dict get $names $which]
        }
    }
    set lines [list [format "%-14s %12s %12s %12s %12s  %s" figure reduced full difference limit verdict]]
    set failures {}
    foreach name {vstress_max_v vout_max_v limit_drift_mv} {
        set ours [dict get $reduced $name]
        set theirs [dict get $full $name]
        set difference [expr {$ours - $theirs}]
        if {$name ne "vstress_max_v"} {
            lappend lines [format "%-14s %12.6g %12.6g %12.4g %12s  %s" $name $ours $theirs $difference "" reported]
            continue
        }
        set pass [expr {abs($difference) <= $stress_tolerance}]
        if {!$pass} {
            lappend failures [format "reduction: %s differs by %.4g V between the reduced and the full netlist, more than %g V" \
                $name $difference $stress_tolerance]
        }
        lappend lines [format "%-14s %12.6g %12.6g %12.4g %12.4g  %s" $name $ours $theirs $difference $stress_tolerance \
            [expr {$pass ? "pass" : "FAIL"}]]
    }
    foreach which {reduced full} figures [list $reduced $full] {
        lappend lines [format "%s netlist: %s periods, %s s of CPU" $which \
            [dict get $figures limit_periods] [dict get $figures limit_cpu_s]]
    }
    return [dict create lines $lines failures $failures verdict [expr {[llength $failures] ? "FAIL" : "PASS"}]]
}

# Differences in structure between the schematic and the two netlists, as messages. Each file is
# read and grouped alone first, so that a fault in one does not hide the differences of the others.
proc reduction::differences {schematic reduced full} {
    set netlists {}
    set differences {}
    foreach which {schematic reduced full} path [list $schematic $reduced $full] {
        if {[catch {
            set netlist [structure::read $path reduction]
            structure::arrays $netlist
            structure::resistors $netlist
        } message]} {
            lappend differences $message
        } else {
            dict set netlists $which $netlist
        }
    }
    foreach {expected actual} {full reduced schematic full schematic reduced} {
        if {![dict exists $netlists $expected] || ![dict exists $netlists $actual]} continue
        foreach difference [structure::compare [dict get $netlists $expected] [dict get $netlists $actual]] {
            lappend differences "reduction: $difference"
        }
    }
    return $differences
}

# The resistance from each port to every terminal of each bridge transistor, reduced against
# full. Returns the table lines and the failures.
# Port-to-terminal resistances of the reduced netlist against Magic's full netlist of the same
# extraction and against signoff's. Returns the table, the failures, and the terminals beyond
# the tolerance against signoff's netlist as {ROLE TERMINAL} pairs.
proc reduction::wiring {schematic reduced full magic} {
    variable wiring_tolerance
    variable own_tolerance
    set schematicNetlist [structure::read $schematic reduction]
    set figures {}
    foreach which {reduced full magic} path [list $reduced $full $magic] {
        set netlist [structure::read $path reduction]
        dict set figures $which [dict get [path_resistance::report $netlist $schematicNetlist \
            $path_resistance::rectifier_transistors $path_resistance::rectifier_paths Inf] resistances]
    }
    set lines [list [format "%-5s %-8s %12s %12s %11s %12s %11s" role terminal reduced_ohm full_ohm difference magic_ohm difference]]
    set failures {}
    set apart {}
    dict for {key theirs} [dict get $figures full] {
        lassign $key role terminal
        set ours [dict get $figures reduced $key]
        set own [dict get $figures magic $key]
        set difference [expr {($ours - $theirs) / $theirs}]
        set ownDifference [expr {($ours - $own) / $own}]
        lappend lines [format "%-5s %-8s %12.6f %12.6f %10.2f%% %12.6f %10.2f%%" $role $terminal $ours $theirs \
            [expr {100 * $difference}] $own [expr {100 * $ownDifference}]]
        if {abs($ownDifference) > $own_tolerance} {
            lappend failures [format "reduction: the %s of %s is %.6f ohm from its port in %s against %.6f ohm in %s, more than %g %% apart" \
                $terminal $role $ours $reduced $own $magic [expr {100 * $own_tolerance}]]
        }
        if {abs($difference) > $wiring_tolerance} {
            lappend apart [list $role $terminal [format "the %s of %s is %.6f ohm from its port in %s against %.6f ohm in %s, more than %g %% apart" \
                $terminal $role $ours $reduced $theirs $full [expr {100 * $wiring_tolerance}]]]
        }
    }
    return [list $lines $failures $apart]
}

# Terminals apart from signoff's netlist that signoff/pending lists as
# rectgen:reduction:CONFIG:ROLE:TERMINAL are printed as known misses; an unlisted one fails, and
# so does a listed one that is not apart.
proc reduction::listed {config apart pendingPath} {
    if {[catch {open $pendingPath} channel]} {
        error "reduction: cannot read the pending list $pendingPath"
    }
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[regexp "^rectgen:reduction:[string map {- \\-} $config]:(\\w+):(\\w+)\\s" "$line " -> role terminal]} {
            lappend rows [list $role $terminal]
        }
    }
    close $channel
    set notes {}
    set failures {}
    set seen {}
    foreach item $apart {
        lassign $item role terminal message
        lappend seen [list $role $terminal]
        if {[list $role $terminal] in $rows} {
            lappend notes "known miss, listed in $pendingPath: $message"
        } else {
            lappend failures "reduction: $message"
        }
    }
    foreach row $rows {
        if {$row ni $seen} {
            lappend failures "reduction: stale pending row rectgen:reduction:$config:[join $row :], the [lindex $row 1] of [lindex $row 0] is within the tolerance, remove the row"
        }
    }
    return [list $notes $failures]
}

# The reduced netlist must be as extract/reduce.tcl wrote it, with its checksum line.
proc reduction::sealed {path} {
    if {![file exists $path]} {
        error "reduction: $path: no such file"
    }
    if {[catch {open $path} channel]} {
        error "reduction: cannot read the reduced netlist $path"
    }
    set text [read $channel]
    close $channel
    checksum::open_seal $text "reduction: the reduced netlist $path"
}

# Capacitance between each pair of nets, the nodes of a net joined by its resistors. A net
# between two resistor segments is named by its place along the chain, and the nets that reach
# no device terminal, such as the bodies of the segments, are taken together as FLOATING, since
# Magic and signoff name these nets apart.
proc reduction::port_capacitance {netlist} {
    set net [dict get $netlist net]
    set chained [structure::chain_nets $netlist]
    set touched {}
    foreach device [dict get $netlist devices] {
        foreach node [dict get $device nodes] {
            dict set touched [dict get $net $node] {}
        }
    }
    set pairs {}
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        set key [lsort [lmap node [list $a $b] {
            set name [dict get $net $node]
            if {[dict exists $chained $name]} {
                dict get $chained $name
            } elseif {![dict exists $touched $name]} {
                string cat FLOATING
            } else {
                string toupper $name
            }
        }]]
        dict set pairs $key [expr {[dict exists $pairs $key] ? [dict get $pairs $key] + $farads : $farads}]
    }
    return $pairs
}

# The capacitance between each pair of ports, reduced against full, as failures.
proc reduction::capacitance {reduced full} {
    variable capacitance_tolerance
    lassign $capacitance_tolerance relative absolute
    set ours [port_capacitance [structure::read $reduced reduction]]
    set theirs [port_capacitance [structure::read $full reduction]]
    set failures {}
    foreach key [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
        set a [expr {[dict exists $ours $key] ? [dict get $ours $key] : 0.0}]
        set b [expr {[dict exists $theirs $key] ? [dict get $theirs $key] : 0.0}]
        if {abs($a - $b) > $relative * abs($b) + $absolute} {
            lappend failures [format "reduction: %.4f fF between %s in %s against %.4f fF in %s" \
                [expr {$a * 1e15}] [join $key " and "] $reduced [expr {$b * 1e15}] $full]
        }
    }
    return $failures
}

proc reduction::run {config schematic reduced full magic corner folder {pendingPath ""}} {
    variable root
    variable required
    variable limit_required
    set limits [file join $root signoff $config.limits.toml]
    if {$pendingPath eq ""} {
        set pendingPath [file join $root signoff pending]
    }
    set params [spice::corner_params $limits $corner]
    set drift [drift_limit $limits]

    # A schematic that cannot be read fails in the structure check below.
    set limiters 0
    if {[file exists $schematic] && ![catch {has_limiters $schematic} found]} {
        set limiters $found
    }
    if {$limiters} {
        set limitParams [limit_params $limits $corner]
    }

    # structure, before any run
    set differences [differences $schematic $reduced $full]
    if {[file exists $reduced] && [catch {sealed $reduced} message]} {
        lappend differences $message
    }
    if {[llength $differences]} {
        set count [llength $differences]
        lappend differences "reduction: $count [expr {$count == 1 ? "difference" : "differences"}] in structure, nothing simulated"
        error [join $differences \n]
    }

    # wiring and capacitance, before any run
    lassign [wiring $schematic $reduced $full $magic] wiringLines failures apart
    lassign [listed $config $apart $pendingPath] notes unlisted
    lappend wiringLines {*}$notes
    lappend failures {*}$unlisted {*}[capacitance $reduced $full]
    if {[llength $failures]} {
        lappend failures "reduction: the wiring of the reduced netlist differs from the full one, nothing simulated"
        error [join [concat $wiringLines $failures] \n]
    }

    set deck [file join $root benches steady.sp]
    set results {}
    foreach which {reduced full} netlist [list $reduced $full] {
        if {[catch {spice::run $deck $netlist $corner [file join $folder $which] \
                -params $params -require $required} figures]} {
            error "reduction: the $which netlist $netlist: $figures"
        }
        foreach name $required {
            figure $figures $name $which $netlist
        }
        dict set results $which $figures
    }

    # the limit bench, where the schematic holds the limiters
    set limitDeck [file join $root benches limit.sp]
    foreach which {reduced full} netlist [list $reduced $full] {
        if {!$limiters} break
        if {[catch {spice::run $limitDeck $netlist $corner [file join $folder limit_$which] \
                -params $limitParams -require $limit_required} figures]} {
            error "reduction: the limit bench on the $which netlist $netlist: $figures"
        }
        dict set results limit_$which $figures
    }

    set names [dict create reduced $reduced full $full]
    set table [compare [dict get $results reduced] [dict get $results full] $drift $names]
    set lines [list "reduction: resistance from each port to the terminals of each transistor"]
    lappend lines {*}$wiringLines
    lappend lines "reduction: steady at $corner, [file tail $reduced] reduced against full"
    lappend lines {*}[dict get $table lines]
    foreach which {reduced full} {
        lappend lines [format "%s netlist: %s periods, %s s of CPU" $which \
            [dict get $results $which steady_periods] [dict get $results $which steady_cpu_s]]
    }
    set failures [dict get $table failures]
    if {$limiters} {
        set limit [stress [dict get $results limit_reduced] [dict get $results limit_full] $names]
        lappend lines [format "reduction: limit at %s, %g V and no load, %s reduced against full" \
            $corner [dict get $limitParams vdd] [file tail $reduced]]
        lappend lines {*}[dict get $limit lines]
        lappend failures {*}[dict get $limit failures]
    } else {
        lappend lines "reduction: the schematic [file tail $schematic] holds no limiter, so the limit bench has no stress to compare"
    }
    set verdict [expr {[llength $failures] ? "FAIL" : "PASS"}]
    lappend lines {*}$failures
    lappend lines "reduction: $verdict"
    return [dict create text [join $lines \n] verdict $verdict]
}

# the command, returning its exit status
proc reduction::main {arguments} {
    variable root
    set options {-config "" -work "" -magic "" -pending ""}
    set positional {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {[dict exists $options $word] && $i + 1 < [llength $arguments]} {
            dict set options $word [lindex $arguments [incr i]]
        } else {
            lappend positional $word
        }
    }
    set config [dict get $options -config]
    if {$config eq "" || [dict get $options -magic] eq "" || [llength $positional] != 3} {
        puts stderr "usage: tclsh checks/reduction.tcl -config CONFIG -magic MAGIC ?-work FOLDER? ?-pending FILE? SCHEMATIC REDUCED FULL"
        return 2
    }
    lassign $positional schematic reduced full
    set folder [dict get $options -work]
    if {$folder eq ""} {
        set folder [file join $root build reduction $config]
    }
    if {[catch {run $config $schematic $reduced $full [dict get $options -magic] ss_cold $folder \
            [dict get $options -pending]} result]} {
        puts stderr $result
        puts stderr "reduction: FAIL"
        return 1
    }
    puts [dict get $result text]
    return [expr {[dict get $result verdict] eq "PASS" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [reduction::main $argv]
}
