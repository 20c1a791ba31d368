package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine writers.tcl]
source [file join $root tests limits.tcl]
set work [file join $root build tests sizing]
file delete -force $work
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a layout of a fixed area a finger and a fixed path, in place of the tiler's
proc flat_layout {perFinger np nn} {
    dict create sizes {} area_um2 [expr {$perFinger * 2 * ($np + $nn)}] path_ohm 1.5
}

set implant [config::read [file join $root configs implant-6m78]]
set tag [config::read [file join $root configs tag-13m56]]
sizing::spec_limits implant-6m78

# by hand for 2 x 350 and 2 x 70 fingers at 13.56 MHz: 34 reduced devices, 120 steady,
# 3 x (40 + 705.12) settle and 240 limit periods at 4.8 ms, then 80 periods of the full
# 840 fingers at 3.1 ms: 423.6 s + 208.3 s
test sizing-1.1 {the simulation cost of tag-13m56 at 2 x 350 and 2 x 70 fingers} -body {
    set cost [sizing::cost $tag 350 70]
    list [dict get $cost fingers] [dict get $cost devices] [near [dict get $cost cpu_s] 631.9 2e-3] \
        [near [dict get $cost seconds second] 208.32 1e-6]
} -result {840 34 1 1}

test sizing-1.2 {the settle bench of a lower carrier costs fewer periods} -body {
    expr {[dict get [sizing::cost $implant 350 70] benches settle] < [dict get [sizing::cost $tag 350 70] benches settle]}
} -result 1

# the search
test sizing-2.1 {implant-6m78: 2.0 V is out of reach, the physics and the budget bind} -body {
    set best [sizing::search $implant {flat_layout 25.0}]
    list [dict get $best meets] [dict get $best binds] [expr {[dict get $best cost cpu_s] <= $sizing::budget_s}]
} -result {0 {physics cost} 1}

test sizing-2.2 {tag-13m56 meets 2.0 V at its worst corner within the budget} -body {
    set best [sizing::search $tag {flat_layout 25.0}]
    set fingers [expr {2 * ([dict get $best pmos_fingers] + [dict get $best nmos_fingers])}]
    list [dict get $best meets] [dict get $best binds] [expr {$fingers > 600 && $fingers < 1000}] \
        [lindex [dict get $best worst vout_v] 1]
} -result {1 cost 1 ss_cold}

test sizing-2.3 {with 400 um2 a finger the area limit binds before the budget} -body {
    set best [sizing::search $tag {flat_layout 400.0}]
    list [dict get $best binds] [expr {[dict get $best area_um2] <= 100000}] \
        [expr {[dict get $best area_um2] > 100000 * 0.8}]
} -result {area 1 1}

test sizing-2.4 {a larger budget buys more fingers and more efficiency} -body {
    set small [sizing::search $tag {flat_layout 25.0}]
    set budget $sizing::budget_s
    set sizing::budget_s [expr {2 * $budget}]
    set large [sizing::search $tag {flat_layout 25.0}]
    set sizing::budget_s $budget
    list [expr {[dict get $large cost fingers] > [dict get $small cost fingers]}] \
        [expr {[lindex [dict get $large worst pce_pct] 0] > [lindex [dict get $small worst pce_pct] 0]}]
} -result {1 1}

test sizing-2.5 {a layout that fits nothing leaves no bridge} -body {
    sizing::search $tag {flat_layout 1e6}
} -returnCodes error -match glob -result {sizing: no bridge fits the area limit of 100000 um2 and the budget of * s}

test sizing-2.6 {the worst corner is the least output, whatever the order of the corners} -body {
    set corners $relations::corners
    set relations::corners [dict create ff_hot {ff 85} ss_cold {ss -40} tt {tt 27}]
    set reordered [sizing::evaluate [sizing::operating $implant] {pmos_fingers 100 nmos_fingers 25 path_ohm 1.5}]
    set relations::corners $corners
    set ordered [sizing::evaluate [sizing::operating $implant] {pmos_fingers 100 nmos_fingers 25 path_ohm 1.5}]
    list [lindex [dict get $reordered worst vout_v] 1] [lindex [dict get $ordered worst vout_v] 1] \
        [lindex [dict get $ordered worst pce_pct] 1]
} -result {ss_cold ss_cold ss_cold}

# the report's verdict
test sizing-3.1 {the report of an unreachable target names the bound of 1.91 V} -body {
    set best [sizing::search $implant {flat_layout 25.0}]
    dict set best config $implant
    set predictions [writers::predictions [sizing::operating $implant] \
        [dict create pmos_fingers 100 nmos_fingers 25 path_ohm 1.5]]
    set bounds [relations::bounds 3.0 200.0 2e-3 2.0]
    set switch [sizing::switch_bound $implant {pmos_fingers 100 nmos_fingers 25} [dict get $predictions ss_cold] ss_cold]
    set text [writers::report implant-6m78 configs/implant-6m78 $best $predictions $bounds $switch {1e-8 5e-8}]
    list [regexp {verdict: the target of 2.000 V is out of reach, the ideal bound is 1.91[34] V} $text] \
        [regexp {binds: physics, cost} $text]
} -result {1 1}

test sizing-3.2 {predicted.csv holds four figures at three corners and the bounds} -body {
    set predictions [writers::predictions [sizing::operating $implant] {pmos_fingers 100 nmos_fingers 25 path_ohm 1.5}]
    set text [writers::predicted configs/implant-6m78 $predictions [relations::bounds 3.0 200.0 2e-3 2.0]]
    set lines [split [string trim $text] \n]
    list [llength $lines] [lindex $lines 1] [lsearch -inline $lines all,ideal_bound_v,*]
} -result {17 corner,figure,value,unit all,ideal_bound_v,1.91352,V}

# Reservoir window: 2 mA at 1 MHz on 20 nF ripples by 23.7 mV, so bench-1m needs more.
test sizing-3.3 {the reservoir window of bench-1m starts above 20 nF} -body {
    set bench [config::read [file join $root configs bench-1m]]
    set predictions [writers::predictions [sizing::operating $bench] {pmos_fingers 400 nmos_fingers 100 path_ohm 1.5}]
    lassign [writers::window $bench $predictions 20 50] least most
    list [expr {$least > 20e-9 && $least < 33e-9}] [expr {$most > 33e-9}]
} -result {1 1}

# The engine's bridge of tag-13m56 on the schematic steady bench at ss_cold. tag-13m56 has no
# limiter window, so bin/rectgen size refuses it, and the bridge that its search chooses is
# written here with its netlist and benches, without limiters.
# implant-6m78 lost 5.3 mV at ss_cold from its schematic (1.35727 V) to its reduced extraction
# (1.35197 V), which doc/sizing.rst gives with its runs, and that is the allowance for extraction.
set extraction_allowance 5.3e-3
proc tag_bridge {} {
    global tag work
    if {![info exists ::tag_sizes]} {
        sizing::spec_limits tag-13m56
        set best [sizing::search $tag sizing::layout]
        set folder [file join $work tag_bridge]
        file mkdir $folder
        set ::tag_sizes [file join $folder sizes.tcl]
        set channel [open $::tag_sizes w]
        puts -nonewline $channel [straps::table [dict get $best sizes] rectifier_tag_13m56]
        close $channel
        netlist::write $::tag_sizes [file join $folder rectifier_tag_13m56.spice]
        writers::decks rectifier_tag_13m56 [file join $folder benches]
        sizing::spec_limits implant-6m78
    }
    return $::tag_sizes
}

proc tag_steady {} {
    global root work
    if {![info exists ::tag_figures]} {
        set folder [file dirname [tag_bridge]]
        set limits [file join $root signoff tag-13m56.limits.toml]
        set ::tag_figures [spice::run [file join $folder benches steady.sp] \
            [file join $folder rectifier_tag_13m56.spice] ss_cold [file join $work tag_steady] \
            -params [spice::corner_params $limits ss_cold] -require {vout_v pce_pct}]
    }
    return $::tag_figures
}

test sizing-4.1 {the engine's tag-13m56 reaches 2.0 V and the allowance for extraction at ss_cold} -body {
    set vout [dict get [tag_steady] vout_v]
    list [expr {$vout >= 2.0 + $extraction_allowance}] [format %.2f $vout]
} -match glob -result {1 2.0*}

# The loss is the input power less the output power. The bench's efficiency gives it from
# its output: Pout (100 / pce - 1).
test sizing-4.2 {the predicted loss of tag-13m56 at ss_cold lies within 10 % of the simulated one} -body {
    set figures [tag_steady]
    set simulated [expr {[dict get $figures vout_v] * 0.5e-3 * (100.0 / [dict get $figures pce_pct] - 1)}]
    set facts [sizing::facts [sizes::load [tag_bridge]]]
    set predicted [dict get [relations::bridge [sizing::operating $tag] $facts ss_cold] loss_w]
    near $predicted $simulated 0.10
} -result 1

test sizing-4.3 {the predicted output of tag-13m56 at ss_cold lies within 10 % of the schematic} -body {
    set facts [sizing::facts [sizes::load [tag_bridge]]]
    near [dict get [relations::bridge [sizing::operating $tag] $facts ss_cold] vout_v] [dict get [tag_steady] vout_v] 0.10
} -result 1

# the commands
proc rectgen {args} {
    global root
    set status [catch {exec tclsh [file join $root bin rectgen] {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

test sizing-5.1 {predict prints four figures at three corners for a size table} -body {
    lassign [rectgen predict [file join $root configs implant-6m78] --sizes [file join $root tests cases sizes bridge_100_25.tcl]] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines end]
} -match glob -result {0 12 {tt vout_v = 1.2*} {ff_hot t90_us = 1*}}

test sizing-5.2 {predict without --sizes is refused} -body {
    rectgen predict [file join $root configs implant-6m78]
} -result {1 {rectgen: predict needs --sizes}}

test sizing-5.3 {predict with a missing size table fails naming it} -body {
    rectgen predict [file join $root configs implant-6m78] --sizes [file join $work none.tcl]
} -match glob -result {1 {rectgen: size table: cannot read */none.tcl}}

test sizing-5.4 {size writes every file of the configuration} -body {
    set out [file join $work bench]
    lassign [rectgen size [file join $root configs bench-1m] --out $out] status output
    list $status [lsort [glob -tails -directory $out *]] [lsort [glob -tails -directory [file join $out benches] *]]
} -result {0 {benches predicted.csv rectifier_bench_1m.layout.tcl rectifier_bench_1m.spice report.txt sizes.tcl} {clamp.sp cpu_time.inc inputs.sp limit.sp settle.sp steady.sp steady_search.inc}}

test sizing-5.5 {the benches written for bench-1m instantiate its cell and include their own copies} -body {
    set channel [open [file join $work bench benches steady_search.inc]]
    set text [read $channel]
    close $channel
    set channel [open [file join $work bench benches steady.sp]]
    set deck [read $channel]
    close $channel
    list [regexp -line {^Xdut RFP RFN VOUT 0 rectifier_bench_1m$} $text] [regexp {implant} $text] \
        [regexp -line "^\\.include [writers::Relative [file join $work bench benches]]/steady_search.inc\$" $deck]
} -result {1 0 1}

test sizing-5.6 {size prints the limiters and writes them into the size table and the netlist} -body {
    set out [file join $work bench]
    set channel [open [file join $out report.txt]]
    set report [read $channel]
    close $channel
    set channel [open [file join $out rectifier_bench_1m.spice]]
    set netlist [read $channel]
    close $channel
    list [regexp -line {^  ss_cold_bcs +[0-9.]+} $report] [regexp -line {^    DC stress +[0-9.]+ V at } $report] \
        [lsort [dict keys [dict get [sizes::load [file join $out sizes.tcl]] limiter]]] \
        [regexp -all -line {^XL(DC|RFP|RFN)_SH } $netlist]
} -result {1 1 {dc rfn rfp} 3}

cleanupTests
