package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine spice.tcl]
source [file join $root engine netlist.tcl]
set cases [file join $root tests cases benches]
set work [file join $root build benches tests]
set limits [file join $root signoff implant-6m78.limits.toml]
source [file join $root tests limits.tcl]

# the schematic of the hand-sized first bridge of implant-6m78
set netlist [netlist::write [file join $root tests cases sizes bridge_100_25.tcl] [file join $work rectifier_implant_6m78.spice]]

set required {
    steady {vout_v ripple_mv pce_pct drift_mv steady_periods steady_cpu_s}
    settle {t90_us settle_periods settle_cpu_s}
    steady_sparse {vout_v ripple_mv pce_pct drift_mv steady_periods steady_cpu_s}
    settle_sparse {t90_us settle_periods settle_cpu_s}
    rest {rest_vout_v rest_pce_pct}
    figures {alpha beta}
}

# one run of a deck, kept for the tests that compare it
proc bench {deck corner folder args} {
    global root cases work netlist required runs
    set key [list $deck $corner {*}$args]
    if {![info exists runs($key)]} {
        set path [file join $root benches $deck.sp]
        if {![file exists $path]} {
            set path [file join $cases $deck.sp]
        }
        set runs($key) [spice::run $path $netlist $corner [file join $work $folder] \
            -params [concat [corner_params $corner] $args] -require [dict get $required $deck]]
    }
    return $runs($key)
}

proc figure {run name} {
    return [dict get $run $name]
}

proc near {a b within} {
    return [expr {abs($a - $b) <= $within}]
}

# solvers named in the log of a run
proc solvers {folder} {
    global work
    set channel [open [file join $work $folder run.log]]
    set text [read $channel]
    close $channel
    set found {}
    foreach {line name} [regexp -all -inline -line {^Using (\S+) .*Direct Linear Solver} $text] {
        lappend found $name
    }
    return [lsort -unique $found]
}

set tight {solver_reltol 1e-5 points_per_period 400}

# window and step count of benches/steady_search.inc
set window 8
set steps 8

# steady state from fixed starts
test benches-1.1 {the steady search at tt converges within its count of windows} -body {
    set run [bench steady tt steady_tt]
    set windows [expr {[figure $run steady_periods] / double($window)}]
    list [expr {$windows == int($windows) && $windows < 2 + $steps}] [expr {[figure $run drift_mv] < [limit steady_state max]}]
} -result {1 1}

test benches-1.2 {first starts of 0.9, 1.0 and 1.1 times the output agree within 1 mV and 0.5 points} -body {
    set output [figure [bench steady tt steady_tt] vout_v]
    set vout {}
    set pce {}
    foreach factor {0.9 1.0 1.1} {
        set run [bench steady tt steady_start_$factor start_low [format %.4f [expr {$factor * $output}]]]
        lappend vout [figure $run vout_v]
        lappend pce [figure $run pce_pct]
    }
    set vout [lsort -real $vout]
    set pce [lsort -real $pce]
    list [near [lindex $vout 0] [lindex $vout end] 1e-3] [near [lindex $pce 0] [lindex $pce end] 0.5]
} -result {1 1}

test benches-1.3 {every start agrees with one run from rest within 1 mV and 0.5 points} -body {
    set output [figure [bench steady tt steady_tt] vout_v]
    set rest [bench rest tt rest_tt]
    set agree {}
    foreach factor {0.9 1.0 1.1} {
        set run [bench steady tt steady_start_$factor start_low [format %.4f [expr {$factor * $output}]]]
        lappend agree [near [figure $run vout_v] [figure $rest rest_vout_v] 1e-3] \
            [near [figure $run pce_pct] [figure $rest rest_pce_pct] 0.5]
    }
    set agree
} -result {1 1 1 1 1 1}

# drift of a window that is not yet in steady state
test benches-2.1 {a 10 us window started 2 % high with no search fails steady_state} -body {
    set output [figure [bench steady tt steady_tt] vout_v]
    set run [bench steady tt steady_high search 0 window_periods 68 start_low [format %.4f [expr {1.02 * $output}]]]
    expr {[figure $run drift_mv] > [limit steady_state max]}
} -result 1

test benches-2.2 {the same window started 2 % low fails steady_state too} -body {
    set output [figure [bench steady tt steady_tt] vout_v]
    set run [bench steady tt steady_low search 0 window_periods 68 start_low [format %.4f [expr {0.98 * $output}]]]
    expr {[figure $run drift_mv] > [limit steady_state max]}
} -result 1

test benches-2.3 {a search cut off by its count still measures its last window} -body {
    set run [bench steady tt steady_cut search_steps 0]
    list [figure $run steady_periods] [expr {[figure $run drift_mv] > [limit steady_state max]}]
} -result [list [expr {2 * $window}] 1]

# settling against the steady output of the same corner
# The reservoir of the case just past the limit is scaled from the corner's own, because t90
# grows in proportion to it and the sizes of the bridge still change.
proc reservoir_for {t90} {
    set params [corner_params ss_cold]
    set base [figure [bench settle ss_cold settle_ss_cold] t90_us]
    return [format %.4g [expr {[dict get $params creservoir] * $t90 / $base}]]
}

test benches-3.1 {a reservoir that settles near 51 us at ss_cold reads past the settling limit, before 52 us} -body {
    set t90 [figure [bench settle ss_cold settle_past creservoir [reservoir_for 51]] t90_us]
    list [expr {$t90 > [limit settling max]}] [expr {$t90 < 52}]
} -result {1 1}

test benches-3.2 {more reservoir has no crossing by 52 us, and the run fails} -body {
    bench settle ss_cold settle_more creservoir [reservoir_for 60]
} -returnCodes error -match glob -result {*settle.sp at ss_cold: the measure t90_us failed*}

# the bench settings on KLU against tight settings on Sparse
test benches-4.1 {steady figures at ss_cold within 1 % of tight settings on Sparse} -body {
    set run [bench steady ss_cold steady_ss_cold]
    set reference [bench steady_sparse ss_cold steady_ss_cold_tight {*}$tight]
    set agree {}
    foreach name {vout_v ripple_mv pce_pct} {
        lappend agree [near [figure $run $name] [figure $reference $name] [expr {0.01 * abs([figure $reference $name])}]]
    }
    lappend agree [near [figure $run drift_mv] [figure $reference drift_mv] [expr {0.01 * [limit steady_state max]}]]
} -result {1 1 1 1}

test benches-4.2 {t90 at ss_cold within 1 % of tight settings on Sparse} -body {
    set run [bench settle ss_cold settle_ss_cold]
    set reference [bench settle_sparse ss_cold settle_ss_cold_tight {*}$tight]
    near [figure $run t90_us] [figure $reference t90_us] [expr {0.01 * [figure $reference t90_us]}]
} -result 1

test benches-4.3 {the benches run on KLU and the tight references on Sparse} -body {
    foreach deck {steady settle} {
        bench $deck ss_cold ${deck}_ss_cold
        bench ${deck}_sparse ss_cold ${deck}_ss_cold_tight {*}$tight
    }
    lmap folder {steady_ss_cold settle_ss_cold steady_ss_cold_tight settle_ss_cold_tight} {solvers $folder}
} -result {KLU KLU SPARSE SPARSE}

# runner
test benches-5.1 {the runner returns every figure printed} -body {
    bench figures tt figures
} -result {alpha 1.5 beta 2}

test benches-5.2 {a missing deck is named} -body {
    spice::run [file join $cases nothing.sp] $netlist tt [file join $work missing_deck]
} -returnCodes error -match glob -result {spice: no deck *nothing.sp}

test benches-5.3 {a missing netlist is named} -body {
    spice::run [file join $cases figures.sp] [file join $work nothing.spice] tt [file join $work missing_netlist]
} -returnCodes error -match glob -result {spice: no netlist *nothing.spice}

test benches-5.4 {an unknown corner is named} -body {
    spice::run [file join $cases figures.sp] $netlist sf_hot [file join $work unknown_corner]
} -returnCodes error -result {spice: unknown corner 'sf_hot', expected one of tt, ss_cold, ff_hot}

test benches-5.5 {a required figure that is not printed is named} -body {
    spice::run [file join $cases figures.sp] $netlist tt [file join $work missing_figure] -require {alpha gamma}
} -returnCodes error -match glob -result {spice: figures.sp at tt printed no figure gamma; see *}

test benches-5.6 {a figure with a garbled value fails} -body {
    spice::run [file join $cases garbled.sp] $netlist tt [file join $work garbled]
} -returnCodes error -match glob -result {*figure alpha has no number but '1.5.2'*}

test benches-5.7 {an ngspice error line fails} -body {
    spice::run [file join $cases error.sp] $netlist tt [file join $work error]
} -returnCodes error -match glob -result {*ngspice error 'frobnicate: no such command*}

test benches-5.8 {a non-zero exit fails even after a figure} -body {
    spice::run [file join $cases exit.sp] $netlist tt [file join $work exit] -require alpha
} -returnCodes error -match glob -result {*exit.sp at tt: ngspice failed, exit code 3*}

test benches-5.9 {a missing include file is named} -body {
    spice::run [file join $cases missing_include.sp] $netlist tt [file join $work missing_include]
} -returnCodes error -match glob -result {*no include file tests/cases/benches/no_such_file.inc}

test benches-5.10 {a model library of the deck's own is refused} -body {
    spice::run [file join $cases own_lib.sp] $netlist tt [file join $work own_lib]
} -returnCodes error -result {spice: own_lib.sp: '.lib bridge_models.lib typical': a deck has no .lib of its own}

test benches-5.11 {a missing ngspice fails} -body {
    set tools [file join $work missing_tool tools]
    file delete -force $tools
    file mkdir $tools
    if {[auto_execok stdbuf] ne ""} {
        file link -symbolic [file join $tools stdbuf] [lindex [auto_execok stdbuf] 0]
    }
    set path $env(PATH)
    set env(PATH) $tools
    set status [catch {spice::run [file join $cases figures.sp] $netlist tt [file join $work missing_tool]} message]
    set env(PATH) $path
    list $status $message
} -match glob -result {1 {spice: figures.sp at tt: ngspice failed, *ngspice*}}

test benches-5.12 {the steady bench without the corner's parameters fails} -body {
    spice::run [file join $root benches steady.sp] $netlist tt [file join $work no_params] -require vout_v
} -returnCodes error -match glob -result {spice: steady.sp at tt: ngspice failed, exit code 1, 'Undefined parameter \[fcarrier\]'*}

test benches-5.13 {the deck holds the corner's sections and temperature, and the parameters at both ends} -body {
    set lines [split [spice::deck [file join $cases figures.sp] cells.spice ss_cold {iload 2e-3}] \n]
    lassign [lsearch -all $lines {.param iload=2e-3}] first last
    list [lsearch -all -inline -regexp $lines {^\.(lib|temp)}] \
        [expr {$first < [lsearch $lines {.include cells.spice}]}] [expr {[lindex $lines [expr {$last + 1}]] eq ".end"}]
} -match glob -result {{{.lib */cornerMOShv.lib mos_ss} {.lib */cornerRES.lib res_wcs} {.lib */cornerCAP.lib cap_wcs} {.temp -40}} 1 1}

# non-finite figures
test benches-5.14 {a figure that ngspice prints as nan fails naming the figure, deck, corner and log} -body {
    catch {spice::run [file join $cases not_a_number.sp] $netlist tt [file join $work not_a_number]} message
    string tolower $message
} -match glob -result "spice: not_a_number.sp at tt: figure beta is '*nan', not a finite number; see [string tolower $work]/not_a_number/run.log"

test benches-5.15 {a figure that ngspice prints as inf fails naming the figure, deck, corner and log} -body {
    catch {spice::run [file join $cases infinite.sp] $netlist tt [file join $work infinite]} message
    string tolower $message
} -match glob -result "spice: infinite.sp at tt: figure beta is 'inf', not a finite number; see [string tolower $work]/infinite/run.log"

test benches-5.16 {a figure of 1e400 in a stand-in log fails naming the figure} -body {
    set folder [file join $work overflow]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "alpha = 1.5\ngamma = 1e400"
    close $channel
    spice::verdict $folder "stand-in at tt" 0 {} alpha
} -returnCodes error -result "spice: stand-in at tt: figure gamma is '1e400', not a finite number; see [file join $work overflow run.log]"

# hang guard
# ngspice is replaced by a script that sleeps, first on PATH and found through stdbuf as well.
proc with_hung_ngspice {script} {
    global env cases work
    set bin [file join $work hung_bin]
    file delete -force $bin
    file mkdir $bin
    file copy [file join $cases ngspice_hung] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set path $env(PATH)
    set guard $spice::guard_s
    set env(PATH) "$bin:$path"
    set spice::guard_s 2
    set status [catch {uplevel 1 $script} result options]
    set env(PATH) $path
    set spice::guard_s $guard
    return -options $options $result
}

# whether the stand-in that left its pid in a folder still sleeps
proc still_sleeping {folder} {
    set channel [open [file join $folder hung.pid]]
    set pid [string trim [read $channel]]
    close $channel
    if {[catch {open /proc/$pid/cmdline} channel]} {
        return 0
    }
    set command [read $channel]
    close $channel
    return [string match *sleep* $command]
}

test benches-6.1 {a hung ngspice under spice::run is stopped at the guard and no process is left} -body {
    set folder [file join $work hung_run]
    set status [with_hung_ngspice {catch {spice::run [file join $cases figures.sp] $netlist tt $folder} message}]
    list $status $message [still_sleeping $folder] [file exists [file join $folder run.log]]
} -result [list 1 "spice: figures.sp at tt: ngspice ran past the guard of 2 s and was stopped; see [file join $work hung_run run.log]" 0 1]

test benches-6.2 {two hung runs in a batch are each stopped at the guard and no process is left} -body {
    set folders [lmap name {hung_first hung_second} {file join $work $name}]
    foreach folder $folders {
        spice::prepare $folder "* hung\n.end\n"
    }
    set status [with_hung_ngspice {
        catch {spice::batch [list [list [lindex $folders 0] first x] [list [lindex $folders 1] second x]] 2 hung} message
    }]
    list $status $message {*}[lmap folder $folders {still_sleeping $folder}]
} -result [list 1 "spice: hung: 2 of 2 runs failed, first spice: first: ngspice ran past the guard of 2 s and was stopped; see [file join $work hung_first run.log]" 0 0]

test benches-6.3 {a run that ends within a guard of 30 s returns its figures} -body {
    set guard $spice::guard_s
    set spice::guard_s 30
    set status [catch {spice::run [file join $cases figures.sp] $netlist tt [file join $work guarded]} result]
    set spice::guard_s $guard
    list $status $result
} -result {0 {alpha 1.5 beta 2}}

test benches-6.4 {a guard that is not a positive finite number is refused} -body {
    set guard $spice::guard_s
    set messages {}
    foreach value {0 -5 nan inf 2s} {
        set spice::guard_s $value
        catch {spice::run [file join $cases figures.sp] $netlist tt [file join $work bad_guard]} message
        lappend messages $message
    }
    set spice::guard_s $guard
    set messages
} -result [lmap value {0 -5 nan inf 2s} {set _ "spice: the guard spice::guard_s must be a positive number of seconds, got '$value'"}]

test benches-6.5 {the default guard is 900 s} -body {
    set spice::guard_s
} -result 900


cleanupTests
