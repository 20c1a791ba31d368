package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine spice.tcl]
set cases [file join $root tests cases limiter]
set work [file join $root build benches limiter]
set limits [file join $root signoff implant-6m78.limits.toml]
source [file join $root tests limits.tcl]

# the engine's netlist of implant-6m78 with the three limiters, a test input written here
set netlist [file join $cases rectifier_implant_6m78.spice]

set required {
    limit {vout_max_v vstress_max_v limit_drift_mv limit_periods limit_cpu_s}
    limit_waves {vout_max_v vstress_max_v limit_drift_mv limit_periods limit_cpu_s}
    limit_stopped {vout_max_v vstress_max_v}
    clamp {vout_v vknee_v}
    inputs {vin_max_v vin_clamp_v}
}

# the limit rows' amplitude, at no load unless given
set full_drive {vdd 5.0 iload 0}

proc deck_path {deck} {
    global root cases
    set path [file join $root benches $deck.sp]
    if {![file exists $path]} {
        set path [file join $cases $deck.sp]
    }
    return $path
}

# one run of a deck on a netlist, with the corner's parameters less those named in drop
proc bench {deck corner folder args} {
    global work netlist required
    set options [dict merge [list -netlist $netlist -drop {}] [lrange $args 0 end-1]]
    set params [corner_params $corner]
    foreach name [dict get $options -drop] {
        dict unset params $name
    }
    return [spice::run [deck_path $deck] [dict get $options -netlist] $corner [file join $work $folder] \
        -params [concat $params [lindex $args end]] -require [dict get $required $deck]]
}

proc figure {run name} {
    return [dict get $run $name]
}

# the figures that a run's log printed, whatever its outcome
proc printed {folder} {
    global work
    set channel [open [file join $work $folder run.log]]
    set text [read $channel]
    close $channel
    return [lindex [spice::read_log $text] 0]
}

# whether a run's log holds a line
proc logged {folder line} {
    global work
    set channel [open [file join $work $folder run.log]]
    set text [read $channel]
    close $channel
    return [expr {$line in [split $text \n]}]
}

# a netlist copy without the named instances
proc without {names folder} {
    global netlist work
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lmap line $lines {expr {[lindex $line 0] in $names ? [continue] : $line}}]
    file mkdir [file join $work $folder]
    set path [file join $work $folder cells_without.spice]
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    return $path
}

# Largest |Vgs|, |Vgd| or |Vds| of every transistor of a netlist, read from a waves.txt of
# wrdata between start and stop. The terminals come from the netlist itself, stack nodes
# included, and not from the pair list of the deck.
proc hand_stress {netlist waves start stop} {
    set channel [open $waves]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lrange [lindex $lines 0] 1 end]

    set channel [open $netlist]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_[np]mos\M} $line -> drain gate source]} {
            lappend devices [list $gate $source] [list $gate $drain] [list $drain $source]
        }
    }
    close $channel
    if {![llength $devices]} {
        error "hand_stress: no transistor in $netlist"
    }

    # column of each node, VSS read as 0
    set columns {}
    foreach pair $devices {
        foreach node $pair {
            set node [string tolower $node]
            if {$node eq "vss" || [dict exists $columns $node]} continue
            set vector [expr {$node in {rfp rfn vout} ? "v($node)" : "v(xdut.$node)"}]
            set index [lsearch -exact $names $vector]
            if {$index < 0} {
                error "hand_stress: $waves holds no $vector"
            }
            dict set columns $node [expr {$index + 1}]
        }
    }

    set largest -1
    set count 0
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        set time [lindex $row 0]
        if {$time < $start * (1 - 1e-9) || $time > $stop * (1 + 1e-9)} continue
        incr count
        foreach pair $devices {
            set values [lmap node $pair {
                set node [string tolower $node]
                expr {$node eq "vss" ? 0.0 : [lindex $row [dict get $columns $node]]}
            }]
            set difference [expr {abs([lindex $values 0] - [lindex $values 1])}]
            if {$difference > $largest} {
                set largest $difference
            }
        }
    }
    if {$count < 2} {
        error "hand_stress: $waves holds $count points between $start and $stop s"
    }
    return $largest
}

# node pairs of the stress list, each limiter as HIGH, GATE and SHUNT
proc stress_pairs {} {
    set pairs {{VOUT RFP} {VOUT RFN} {RFP VSS} {RFN VSS} {RFP RFN}}
    foreach {high prefix} {VOUT ldc_ RFP lrfp_ RFN lrfn_} {
        set gate ${prefix}gate
        set shunt ${prefix}shunt
        foreach pair [list [list $high $gate] [list $gate VSS] [list $shunt VSS] [list $gate $shunt] \
                [list $high $shunt] [list $high VSS]] {
            if {$pair ni $pairs} {
                lappend pairs $pair
            }
        }
    }
    return $pairs
}

# A stand-in block that holds each net of the stress list at a DC value: VOUT, RFP, RFN and
# the gate and shunt of each limiter.
proc stand_in {values folder} {
    global work
    set nets {RFP RFN VOUT ldc_gate ldc_shunt lrfp_gate lrfp_shunt lrfn_gate lrfn_shunt}
    set lines [list "* stand-in held at fixed voltages" ".subckt rectifier_implant_6m78 RFP RFN VOUT VSS"]
    foreach net $nets {
        if {[dict exists $values $net]} {
            lappend lines "Vhold_$net $net VSS [dict get $values $net]"
        }
    }
    lappend lines ".ends rectifier_implant_6m78"
    file mkdir [file join $work $folder]
    set path [file join $work $folder stand_in.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Values that make one pair 3 V apart and every other pair at most 1.5 V: a pair with VSS puts
# its node at 3 V over the rest at 1.5 V, any other pair its nodes at +1.5 and -1.5 V over 0.
proc pair_values {pair} {
    lassign $pair first second
    set values {}
    foreach net {RFP RFN VOUT ldc_gate ldc_shunt lrfp_gate lrfp_shunt lrfn_gate lrfn_shunt} {
        if {$second eq "VSS"} {
            dict set values $net [expr {$net eq $first ? 3.0 : 1.5}]
        } else {
            dict set values $net [expr {$net eq $first ? 1.5 : $net eq $second ? -1.5 : 0.0}]
        }
    }
    return $values
}

# a limit run of three periods on a stand-in, VOUT started where the stand-in holds it
proc stand_in_run {values folder} {
    set vout [expr {[dict exists $values VOUT] ? [dict get $values VOUT] : 0}]
    bench limit tt $folder -netlist [stand_in $values $folder] \
        [list vdd 0 iload 0 search 0 window_periods 3 start_low $vout]
}

# limit: the steady search at the full amplitude
test limiter_benches-1.1 {the limit search at tt converges within its count of windows with a drift under 1 mV} -body {
    set run [bench limit tt limit_tt $full_drive]
    set windows [expr {[figure $run limit_periods] / 8.0}]
    list [expr {$windows == int($windows) && $windows < 10}] [expr {[figure $run limit_drift_mv] < [limit steady_state max]}]
} -result {1 1}

# The largest pair of this run, |RFP - RFN|, stands about 20 mV above the next, so a swapped
# terminal in it moves the figure past the 5 mV.
test limiter_benches-1.2 {vstress_max_v of a five-period run at tt is the hand reading of every transistor's terminals within 5 mV} -body {
    set run [bench limit_waves tt limit_waves [concat $full_drive {search 0 window_periods 5}]]
    set period [expr {1.0 / [dict get [corner_params tt] fcarrier]}]
    set reading [hand_stress $netlist [file join $work limit_waves waves.txt] $period [expr {5 * $period}]]
    expr {abs([figure $run vstress_max_v] - $reading) <= 5e-3 ? "agree" : "deck [figure $run vstress_max_v], hand $reading"}
} -result agree

test limiter_benches-1.3 {each pair of the stress list, alone 3 V apart on a stand-in, is vstress_max_v} -body {
    set missed {}
    foreach pair [stress_pairs] {
        set run [stand_in_run [pair_values $pair] stand_in_[join $pair _]]
        if {abs([figure $run vstress_max_v] - 3.0) > 1e-3} {
            lappend missed [list $pair [figure $run vstress_max_v]]
        }
    }
    set missed
} -result {}

test limiter_benches-1.4 {a stand-in without the shunt of the RFN limiter fails the run and prints no figure} -body {
    set values [pair_values {RFP RFN}]
    dict unset values lrfn_shunt
    set status [catch {stand_in_run $values stand_in_no_shunt}]
    list $status [logged stand_in_no_shunt "Error: limit: the stress measure of v(xdut.lrfn_shunt) failed"] [printed stand_in_no_shunt]
} -result {1 1 {}}

test limiter_benches-1.5 {a window of 2 periods fails its measure and prints no figure} -body {
    set status [catch {bench limit tt limit_window_2 [concat $full_drive {search 0 window_periods 2}]}]
    list $status [logged limit_window_2 "Error: limit: a window of 2 periods holds no whole period to measure"] [printed limit_window_2]
} -result {1 1 {}}

test limiter_benches-1.6 {a window of 3 periods, the shortest that holds whole periods, prints every figure} -body {
    set run [bench limit tt limit_window_3 [concat $full_drive {search 0 window_periods 3}]]
    lsort [dict keys $run]
} -result {limit_cpu_s limit_drift_mv limit_periods vout_max_v vstress_max_v}

test limiter_benches-1.7 {transients stopped at 0.3 us fail the run and print no figure} -body {
    set status [catch {bench limit_stopped tt limit_stopped [concat $full_drive {search 0 window_periods 3}]} message]
    list $status [string match {*the last window stopped at 3*short of its end*} $message] [printed limit_stopped]
} -result {1 1 {}}

test limiter_benches-1.8 {a stand-in net that ngspice cannot evaluate fails the run and prints no figure} -body {
    set folder stand_in_invalid
    set path [stand_in [pair_values {RFP RFN}] $folder]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"Vhold_ldc_gate ldc_gate VSS 0.0" "Bhold_ldc_gate ldc_gate VSS V = sqrt(-1 - time)"} $text]
    close $channel
    set status [catch {bench limit tt $folder -netlist $path {vdd 0 iload 0 search 0 window_periods 3}} message]
    list $status [printed $folder]
} -result {1 {}}

# clamp
test limiter_benches-2.1 {vout_v lies above vknee_v at tt and ss_cold} -body {
    lmap corner {tt ss_cold} {
        set run [bench clamp $corner clamp_$corner {}]
        expr {[figure $run vout_v] > [figure $run vknee_v]}
    }
} -result {1 1}

test limiter_benches-2.2 {an iclamp of 101 uA keeps the knee inside the sweep, below vout_v} -body {
    set run [bench clamp tt clamp_101u -drop iclamp {iclamp 101e-6}]
    expr {[figure $run vknee_v] < [figure $run vout_v]}
} -result 1

test limiter_benches-2.3 {an iclamp of 99 uA puts the knee outside the sweep, fails the run and prints no figure} -body {
    set status [catch {bench clamp tt clamp_99u -drop iclamp {iclamp 99e-6}} message]
    list $status [string match {*no knee within the sweep*} $message] [printed clamp_99u]
} -result {1 1 {}}

test limiter_benches-2.4 {a netlist without the shunt of the DC limiter fails or clamps 1 V or more past the limit} -body {
    set cells [without XLDC_SH clamp_no_shunt]
    if {[catch {bench clamp tt clamp_no_shunt -netlist $cells {}} run]} {
        return failed
    }
    expr {[figure $run vout_v] >= [limit limiter_clamp_mismatch max] + 1.0 ? "far off" : [figure $run vout_v]}
} -match regexp -result {^(failed|far off)$}

test limiter_benches-2.5 {the clamp bench without iclamp fails} -body {
    bench clamp tt clamp_no_iclamp -drop iclamp {}
} -returnCodes error -match glob -result {*Undefined parameter \[iclamp\]*}

# inputs
test limiter_benches-3.1 {vin_max_v is at least vin_clamp_v, which is the clamp bench's vout_v within 0.1 mV, at tt} -body {
    set run [bench inputs tt inputs_tt {}]
    set clamp [bench clamp tt clamp_tt {}]
    list [expr {[figure $run vin_max_v] >= [figure $run vin_clamp_v]}] \
        [expr {abs([figure $run vin_clamp_v] - [figure $clamp vout_v]) <= 1e-4}]
} -result {1 1}

# Without the bridge PMOS of one input, that input alone rises to the RF limiter's clamp.
test limiter_benches-3.2 {vin_max_v is the higher input with either bridge PMOS removed} -body {
    set intact [figure [bench inputs tt inputs_tt {}] vin_max_v]
    set high {}
    foreach name {XMP1 XMP2} {
        lappend high [figure [bench inputs tt inputs_no_$name -netlist [without $name inputs_no_$name] {}] vin_max_v]
    }
    lassign $high without_p without_n
    list [expr {abs($without_p - $without_n) <= 1e-3}] [expr {$without_p > $intact + 0.1}]
} -result {1 1}

test limiter_benches-3.3 {the inputs bench without iclamp fails} -body {
    bench inputs tt inputs_no_iclamp -drop iclamp {}
} -returnCodes error -match glob -result {*Undefined parameter \[iclamp\]*}

cleanupTests
