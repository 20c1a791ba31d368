source [file join [file dirname [file normalize [info script]]] sizing.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] limiter.tcl]

namespace eval writers {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {vout_v V pce_pct % ripple_mv mV t90_us us}

    # the benches that every configuration runs, and the cell name that they instantiate
    variable benches {steady.sp settle.sp limit.sp clamp.sp inputs.sp steady_search.inc cpu_time.inc}
    variable benchCell rectifier_implant_6m78
}

proc writers::cell {name} {
    return rectifier_[string map {- _} $name]
}

proc writers::Number {value} {
    return [format %.6g $value]
}

# predicted.csv: each figure at each corner, the DC limiter's clamp and knee as the clamp bench
# gives them, then the feasibility bounds
proc writers::predicted {source predictions bounds {clamps {}}} {
    variable figures
    set lines [list "# written by bin/rectgen from $source" "corner,figure,value,unit"]
    dict for {corner values} $predictions {
        dict for {figure unit} $figures {
            lappend lines "$corner,$figure,[Number [dict get $values $figure]],$unit"
        }
    }
    dict for {corner values} $clamps {
        foreach figure {vout_v vknee_v} {
            lappend lines "$corner,clamp.$figure,[Number [dict get $values $figure]],V"
        }
    }
    lappend lines "all,ideal_bound_v,[Number [dict get $bounds ideal_bound_v]],V"
    lappend lines "all,largest_load_ma,[Number [expr {1e3 * [dict get $bounds largest_load_a]}]],mA"
    lappend lines "all,smallest_amplitude_v,[Number [dict get $bounds smallest_amplitude_v]],V"
    return "[join $lines \n]\n"
}

# the figures of a size table at every corner, with the leakage of its limiters where it has them
proc writers::predictions {operating sizes {limiters {}}} {
    set predictions {}
    foreach corner [dict keys $relations::corners] {
        set figures [relations::predict $operating $sizes $corner]
        if {[dict size $limiters]} {
            set figures [limiter::leakage $figures $limiters $corner]
        }
        dict set predictions $corner $figures
    }
    return $predictions
}

# Reservoir window: the least reservoir that keeps the ripple within its row and the largest
# that keeps the settling within its row, at the worst corner, both scaling with the reservoir.
proc writers::window {config predictions rippleLimit settleLimit} {
    set ripple 0.0
    set settle 0.0
    dict for {corner values} $predictions {
        set ripple [expr {max($ripple, [dict get $values ripple_mv])}]
        set settle [expr {max($settle, [dict get $values t90_us])}]
    }
    set reservoir [dict get $config reservoir]
    return [list [expr {$reservoir * $ripple / $rippleLimit}] [expr {$reservoir * $settleLimit / $settle}]]
}

proc writers::report {name source result predictions bounds switch window {limiters {}}} {
    set config [dict get $result config]
    set target [dict get $config target_output]
    set lines [list "[cell $name], written by bin/rectgen size from $source" ""]

    lappend lines "Feasibility"
    lappend lines [format "  ideal bound at %s: %.3f V, target %.3f V" \
        [config::engineering [dict get $config load] A] [dict get $bounds ideal_bound_v] $target]
    lappend lines [format "  largest load at the target: %.3f mA" [expr {1e3 * [dict get $bounds largest_load_a]}]]
    lappend lines [format "  smallest amplitude for the load: %.3f V" [dict get $bounds smallest_amplitude_v]]
    lassign [dict get $result worst vout_v] vout corner
    if {[dict get $result meets]} {
        lappend lines [format "  verdict: the target of %.3f V is met, %.3f V at %s" $target $vout $corner]
    } elseif {[dict get $bounds ideal_bound_v] < $target} {
        lappend lines [format "  verdict: the target of %.3f V is out of reach, the ideal bound is %.3f V, highest output %.3f V at %s" \
            $target [dict get $bounds ideal_bound_v] $vout $corner]
    } else {
        lappend lines [format "  verdict: the target of %.3f V is not met within the limits, highest output %.3f V at %s" \
            $target $vout $corner]
    }
    lappend lines "  binds: [join [dict get $result binds] {, }]"
    lappend lines ""

    lappend lines "Sizes"
    lappend lines [format "  PMOS %d fingers in each of MP1 and MP2, NMOS %d fingers in each of MN1 and MN2, of 10 um" \
        [dict get $result pmos_fingers] [dict get $result nmos_fingers]]
    lappend lines [format "  area %.1f um2 of %g, conduction path %.3f ohm of %g" \
        [dict get $result area_um2] [dict get $sizing::limits area_um2] \
        [dict get $result path_ohm] [dict get $sizing::limits path_ohm]]
    lappend lines [format "  switching delay of %.1f ns at ss_cold: W/L at least %.3g, the NMOS has %.0f" \
        [expr {1e9 * [dict get $switch delay_s]}] [dict get $switch wl_min] [dict get $switch wl]]
    lassign $window least most
    lappend lines [format "  reservoir window: %s for the ripple row to %s for the settling row" \
        [config::engineering $least F] [config::engineering $most F]]
    lappend lines ""

    if {[llength $limiters]} {
        lappend lines {*}$limiters ""
    }

    lappend lines "Predicted figures"
    lappend lines [format "  %-8s %8s %8s %10s %8s" corner vout_v pce_pct ripple_mv t90_us]
    dict for {corner values} $predictions {
        lappend lines [format "  %-8s %8.4f %8.2f %10.3f %8.2f" $corner [dict get $values vout_v] \
            [dict get $values pce_pct] [dict get $values ripple_mv] [dict get $values t90_us]]
    }
    lappend lines ""

    set cost [dict get $result cost]
    lappend lines "Simulation cost"
    lappend lines [format "  %d fingers, %d devices in the reduced netlist, %.3g finger-periods, %.0f s of CPU of a budget of %g s" \
        [dict get $cost fingers] [dict get $cost devices] [dict get $cost finger_periods] \
        [dict get $cost cpu_s] $sizing::budget_s]
    dict for {bench seconds} [dict get $cost seconds] {
        set periods [expr {[dict exists $cost benches $bench] ? [dict get $cost benches $bench] : "full netlist"}]
        lappend lines [format "  %-8s %12s periods %8.1f s" $bench $periods $seconds]
    }
    return "[join $lines \n]\n"
}

# The shared benches with the configuration's cell in place of the one they name.
proc writers::decks {cell folder} {
    variable root
    variable benches
    variable benchCell
    file mkdir $folder
    foreach file $benches {
        set channel [open [file join $root benches $file]]
        set text [read $channel]
        close $channel
        set text [regsub -all "\\m$benchCell\\M" $text $cell]
        set text [string map [list ".include benches/" ".include [Relative $folder]/"] $text]
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
}

proc writers::Relative {folder} {
    variable root
    set path [file normalize $folder]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc writers::Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# bin/rectgen size: the search and every file of the configuration; returns the verdict lines
proc writers::size {config source out} {
    set name [dict get $config name]
    set cell [cell $name]
    set limits [sizing::spec_limits $name]
    set result [sizing::search $config sizing::layout]
    dict set result config $config
    set operating [sizing::operating $config]
    set bounds [relations::bounds [dict get $config amplitude] [dict get $config source_resistance] \
        [dict get $config load] [dict get $config target_output]]
    set sizes [dict create pmos_fingers [dict get $result pmos_fingers] \
        nmos_fingers [dict get $result nmos_fingers] path_ohm [dict get $result path_ohm]]

    # The limiters are chosen before anything is written, so that a configuration without a
    # window leaves no files.
    set iclamp [limiter::iclamp [dict get $limits source]]
    set choice [limiter::choose $config $sizes $iclamp]

    # size table and netlist, from the sizes alone
    set sizesPath [file join $out sizes.tcl]
    Write $sizesPath "[straps::table [dict get $result sizes] $cell][limiter::blocks $choice]"
    set table [sizes::load $sizesPath]
    Write [file join $out $cell.spice] [netlist::text $table $sizesPath]

    # predicted figures, from the table as written
    set predictions [predictions $operating $sizes [dict get $table limiter]]
    set clamps {}
    foreach corner [dict keys $relations::corners] {
        dict set clamps $corner [limiter::clamp [dict get $table limiter dc] $corner $iclamp]
    }
    Write [file join $out predicted.csv] [predicted $source $predictions $bounds $clamps]

    Write [file join $out $cell.layout.tcl] [floorplan::script $sizesPath]
    decks $cell [file join $out benches]

    set switch [sizing::switch_bound $config $sizes [dict get $predictions ss_cold] ss_cold]
    set window [window $config $predictions [dict get $limits ripple_mv] [dict get $limits t90_us]]
    set limiterLines [limiter::report $config $sizes $choice]
    set text [report $name $source $result $predictions $bounds $switch $window $limiterLines]
    Write [file join $out report.txt] $text

    set lines [lrange [split $text \n] 2 [expr {[lsearch [split $text \n] Sizes] + 2}]]
    return [join [concat [list "$cell written to $out"] $lines [list ""] $limiterLines] \n]
}

# bin/rectgen predict: CORNER FIGURE = VALUE lines of a size table
proc writers::predict {config sizesPath} {
    variable figures
    sizing::spec_limits [dict get $config name]
    set table [sizes::load $sizesPath]
    set facts [sizing::facts $table]
    set limiters {}
    if {[dict exists $table limiter]} {
        set limiters [dict get $table limiter]
    }
    set predictions [predictions [sizing::operating $config] $facts $limiters]
    set lines {}
    dict for {corner values} $predictions {
        foreach figure [dict keys $figures] {
            lappend lines "$corner $figure = [Number [dict get $values $figure]]"
        }
    }
    return $lines
}
