source [file join [file dirname [file normalize [info script]]] .. engine spice.tcl]

namespace eval reduction {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # figure, kind of tolerance and its size
    variable tolerances {
        vout_v    absolute 2e-3
        pce_pct   absolute 0.3
        ripple_mv relative 0.10
    }
}

proc reduction::figure {figures name which} {
    if {![dict exists $figures $name]} {
        error "reduction: the $which netlist gave no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "reduction: the $which netlist gave $name '$value', not a number"
    }
    return $value
}

# Each figure of the reduced netlist against the full one. Returns the table and the verdict.
proc reduction::compare {reduced full} {
    variable tolerances
    set lines [list [format "%-12s %12s %12s %12s %12s  %s" figure reduced full difference limit verdict]]
    set verdict PASS
    foreach {name kind size} $tolerances {
        set ours [figure $reduced $name reduced]
        set theirs [figure $full $name full]
        if {$kind eq "absolute"} {
            set difference [expr {$ours - $theirs}]
            set limit $size
        } else {
            if {$theirs == 0} {
                error "reduction: the full netlist gave $name 0, so no relative difference exists"
            }
            set difference [expr {($ours - $theirs) / abs($theirs)}]
            set limit $size
        }
        set pass [expr {abs($difference) <= $limit}]
        if {!$pass} {
            set verdict FAIL
        }
        if {$kind eq "absolute"} {
            lappend lines [format "%-12s %12.6g %12.6g %12.4g %12.4g  %s" $name $ours $theirs $difference $limit [expr {$pass ? "pass" : "FAIL"}]]
        } else {
            lappend lines [format "%-12s %12.6g %12.6g %11.3f%% %11.3g%%  %s" $name $ours $theirs \
                [expr {100 * $difference}] [expr {100 * $limit}] [expr {$pass ? "pass" : "FAIL"}]]
        }
    }
    return [dict create lines $lines verdict $verdict]
}

proc reduction::run {config reduced full corner folder} {
    variable root
    set params [spice::corner_params [file join $root signoff $config.limits.toml] $corner]
    set deck [file join $root benches steady.sp]
    set required {vout_v ripple_mv pce_pct steady_periods steady_cpu_s}
    set results {}
    foreach which {reduced full} netlist [list $reduced $full] {
        dict set results $which [spice::run $deck $netlist $corner [file join $folder $which] \
            -params $params -require $required]
    }
    set table [compare [dict get $results reduced] [dict get $results full]]
    set lines [list "reduction: steady at $corner, [file tail $reduced] reduced against full"]
    lappend lines {*}[dict get $table lines]
    foreach which {reduced full} {
        lappend lines [format "%s netlist: %s periods, %s s of CPU" $which \
            [dict get $results $which steady_periods] [dict get $results $which steady_cpu_s]]
    }
    lappend lines "reduction: [dict get $table verdict]"
    return [dict create text [join $lines \n] verdict [dict get $table verdict]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4 || [lindex $argv 0] ne "-config"} {
        puts stderr "usage: tclsh checks/reduction.tcl -config CONFIG REDUCED.spice FULL.spice"
        exit 2
    }
    lassign $argv - config reduced full
    set folder [file join $reduction::root build reduction $config]
    if {[catch {reduction::run $config $reduced $full ss_cold $folder} result]} {
        puts stderr $result
        puts stderr "reduction: FAIL"
        exit 1
    }
    puts [dict get $result text]
    exit [expr {[dict get $result verdict] eq "PASS" ? 0 : 1}]
}
