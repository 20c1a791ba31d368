source [file join [file dirname [file normalize [info script]]] relations.tcl]
source [file join [file dirname [file normalize [info script]]] config.tcl]
source [file join [file dirname [file normalize [info script]]] limits.tcl]
source [file join [file dirname [file normalize [info script]]] leaf_table.tcl]
source [file join [file dirname [file normalize [info script]]] floorplan.tcl]
source [file join [file dirname [file normalize [info script]]] straps.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the block's limits, read from the specification by spec_limits
    variable limits {}

    # CPU seconds of simulation that one configuration may cost in CI: three configurations
    # take about 16 of CI's 60 minutes on two cores
    variable budget_s 640

    # Prices from doc/budget.rst: a device of the reduced netlist and a finger of Magic's full
    # netlist, each for one carrier period, and the fingers that the reduction merges.
    variable reduced_s 4.8e-3
    variable full_s 3.1e-3
    variable merged 25

    # carrier periods of each bench at one corner; settle is counted to its 52 us stop
    variable periods {steady 40 search 40 limit 80}
    variable settle_stop 52e-6

    # PMOS fingers of one array, and the NMOS share of them, that the search tries
    variable pmos_counts {10 20 30 40 50 60 80 100 120 150 200 250 300 350 400 450 500 600 700 800 1000}
    variable nmos_shares {0.1 0.15 0.2 0.25 0.3 0.4 0.5}
}

proc sizing::operating {config} {
    return [dict create amplitude [dict get $config amplitude] \
        resistance [dict get $config source_resistance] load [dict get $config load] \
        carrier [dict get $config carrier] reservoir [dict get $config reservoir]]
}

# Simulation cost of a bridge: carrier periods of each bench over the three corners, times the
# devices of the reduced netlist, and the second simulation's steady and limit runs at one
# corner on the full netlist. Returns finger-periods and CPU seconds.
proc sizing::cost {config pmosFingers nmosFingers} {
    variable reduced_s
    variable full_s
    variable merged
    variable periods
    variable settle_stop
    set carrier [dict get $config carrier]
    set fingers [expr {2 * ($pmosFingers + $nmosFingers)}]
    set devices [expr {2 * int(ceil($pmosFingers / double($merged))) + 2 * int(ceil($nmosFingers / double($merged)))}]
    set settle [expr {[dict get $periods search] + $settle_stop * $carrier}]
    set benches [dict create \
        steady [expr {3 * [dict get $periods steady]}] \
        settle [expr {3 * $settle}] \
        limit [expr {3 * [dict get $periods limit]}]]
    set reducedPeriods [tcl::mathop::+ {*}[dict values $benches]]
    set fullPeriods [expr {[dict get $periods steady] + [dict get $periods limit] / 2}]
    set seconds {}
    dict for {bench count} $benches {
        dict set seconds $bench [expr {$count * $devices * $reduced_s}]
    }
    dict set seconds second [expr {$fullPeriods * $fingers * $full_s}]
    return [dict create fingers $fingers devices $devices benches $benches \
        finger_periods [expr {$fingers * ($reducedPeriods + $fullPeriods)}] \
        seconds $seconds cpu_s [tcl::mathop::+ {*}[dict values $seconds]]]
}

# figures of a bridge at every corner, and the worst output and efficiency over them
proc sizing::evaluate {operating sizes} {
    set corners {}
    set worst {}
    foreach corner [dict keys $relations::corners] {
        set figures [relations::bridge $operating $sizes $corner]
        dict set corners $corner $figures
        foreach figure {vout_v pce_pct} {
            if {![dict exists $worst $figure] || [dict get $figures $figure] < [lindex [dict get $worst $figure] 0]} {
                dict set worst $figure [list [dict get $figures $figure] $corner]
            }
        }
    }
    return [dict create corners $corners worst $worst]
}

# Layout facts of a candidate: its size table, area and conduction path. The command prefix
# is given np and nn and returns {sizes area_um2 path_ohm}.
proc sizing::candidate {config layout np nn} {
    set facts [{*}$layout $np $nn]
    set cost [cost $config $np $nn]
    return [dict merge $facts [dict create pmos_fingers $np nmos_fingers $nn cost $cost]]
}

# The finger search. Among the candidates within the area limit and the simulation budget,
# the one with the highest worst-corner efficiency whose worst-corner output meets the
# target, or, where none meets it, the one with the highest worst-corner output. Returns the
# choice with its figures and what binds.
proc sizing::search {config layout} {
    variable limits
    variable budget_s
    variable pmos_counts
    variable nmos_shares
    set operating [operating $config]
    set target [dict get $config target_output]

    set best ""
    set stopped {}
    foreach np $pmos_counts {
        foreach share $nmos_shares {
            set nn [expr {max(5, 5 * int(round($np * $share / 5.0)))}]
            set key $np/$nn
            if {[info exists seen($key)]} continue
            set seen($key) 1

            # The budget is priced first, since it needs no layout. A bridge over it is not laid
            # out, and the area limit is judged on those within it.
            set cost [cost $config $np $nn]
            set turned {}
            if {[dict get $cost cpu_s] > $budget_s} {
                lappend turned cost
            } elseif {[catch {candidate $config $layout $np $nn} facts]} {
                dict set stopped layout $facts
                continue
            } elseif {[dict get $facts area_um2] > [dict get $limits area_um2]} {
                lappend turned area
            }
            foreach limit $turned {
                set fingers [dict get $cost fingers]
                if {![dict exists $stopped $limit] || $fingers < [dict get $stopped $limit]} {
                    dict set stopped $limit $fingers
                }
            }
            if {[llength $turned]} continue
            set sizes [dict create pmos_fingers $np nmos_fingers $nn path_ohm [dict get $facts path_ohm]]
            set figures [evaluate $operating $sizes]
            lassign [dict get $figures worst vout_v] vout
            lassign [dict get $figures worst pce_pct] pce
            set meets [expr {$vout >= $target}]
            set score [expr {$meets ? [list 1 $pce] : [list 0 $vout]}]
            if {$best eq "" || [Better $score [dict get $best score]]} {
                set best [dict merge $facts $figures [dict create score $score meets $meets]]
            }
        }
    }
    if {$best eq ""} {
        error "sizing: no bridge fits the area limit of [dict get $limits area_um2] um2 and the budget of $budget_s s"
    }
    dict set best binds [Binds $config $best $stopped]
    return $best
}

proc sizing::Better {score than} {
    lassign $score meets value
    lassign $than thanMeets thanValue
    if {$meets != $thanMeets} {
        return [expr {$meets > $thanMeets}]
    }
    return [expr {$value > $thanValue}]
}

# What stopped the search from going further: the physics where the ideal bound lies below
# the target, and of the area limit and the simulation budget the one that turned away the
# smallest bridge.
proc sizing::Binds {config best stopped} {
    set binds {}
    set bounds [relations::bounds [dict get $config amplitude] [dict get $config source_resistance] \
        [dict get $config load] [dict get $config target_output]]
    if {[dict get $bounds ideal_bound_v] < [dict get $config target_output]} {
        lappend binds physics
    }
    set first ""
    foreach limit {area cost} {
        if {[dict exists $stopped $limit] && ($first eq "" || [dict get $stopped $limit] < $first)} {
            set first [dict get $stopped $limit]
        }
    }
    foreach limit {area cost} {
        if {[dict exists $stopped $limit] && [dict get $stopped $limit] == $first} {
            lappend binds $limit
        }
    }
    return $binds
}

# the switching-delay bound of equation (3) on the NMOS switch at one corner
proc sizing::switch_bound {config sizes figures corner} {
    lassign [relations::corner $corner] process temp
    set np [dict get $sizes pmos_fingers]
    set nn [dict get $sizes nmos_fingers]
    set load [expr {$nn * ([tables::figure nmos_switch $process $temp cgg_f] + [tables::figure nmos_switch $process $temp cjd_0v_f]) \
        + $np * [tables::figure pmos_diode $process $temp cjd_0v_f]}]
    set delay [expr {$relations::delayShare / [dict get $config carrier]}]
    lassign [relations::nmos_square_law $process $temp 10e-6 0.45e-6] threshold transconductance
    set supply [dict get $figures gate_v]
    set ratio [relations::switch_ratio $load $delay $transconductance $supply $threshold]
    return [dict create load_f $load delay_s $delay threshold_v $threshold mu_cox $transconductance \
        supply_v $supply wl_min $ratio wl [expr {$nn * 10.0 / 0.45}]]
}

# The limits that the search and the report use, from the configuration's locked limits file,
# or from implant-6m78's where the configuration has none. The strap budget is the layout's.
proc sizing::spec_limits {name} {
    variable root
    variable limits
    set path [file join $root signoff $name.limits.toml]
    if {![file exists $path]} {
        set path [file join $root signoff implant-6m78.limits.toml]
    }
    set document [limits::read $path]
    set limits [dict create path_ohm 2.0 source $path]
    foreach {key row bound} {area_um2 area max ripple_mv ripple max t90_us settling max} {
        dict set limits $key [dict get [limits::row $document $row $path] $bound]
    }
    return $limits
}

# the size table, area and conduction path of a bridge of np and nn fingers an array
proc sizing::layout {np nn} {
    variable root
    set leaves [leaf_table::load [file join $root layout leaf leaves.tcl]]
    set sizes [straps::choose $np $nn $leaves [dict get $sizing::limits path_ohm]]
    set plan [floorplan::plan $sizes $leaves]
    return [dict create sizes $sizes area_um2 [floorplan::area $plan] path_ohm [dict get [straps::path $plan] worse]]
}

# np, nn, area and path of a size table as sizes::load returns it
proc sizing::facts {sizes} {
    variable root
    set leaves [leaf_table::load [file join $root layout leaf leaves.tcl]]
    set plan [floorplan::plan $sizes $leaves]
    return [dict create pmos_fingers [dict get $sizes transistor pmos_diode fingers] \
        nmos_fingers [dict get $sizes transistor nmos_switch fingers] \
        area_um2 [floorplan::area $plan] path_ohm [dict get [straps::path $plan] worse]]
}
