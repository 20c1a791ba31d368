package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine spice.tcl]
source [file join $root engine netlist.tcl]
set limits [file join $root signoff implant-6m78.limits.toml]
source [file join $root tests limits.tcl]
set work [file join $root build tests hand_sizing]
file delete -force $work

# a predicted figure from the list-table of the sizing document
proc predicted {path figure} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -exact [lmap line $lines {string trim $line}] "* - $figure"]
    if {$index < 0} {
        error "$path has no row '$figure'"
    }
    set next [string trim [lindex $lines $index+1]]
    if {![regexp {^- ([0-9.]+)$} $next -> value] || ![string is double -strict $value]} {
        error "$path: row '$figure' has no number, got '$next'"
    }
    return $value
}

set document [file join $root doc implant_6m78_sizing.rst]
set netlist [netlist::write [file join $root sizes implant-6m78.tcl] [file join $work rectifier_implant_6m78.spice]]

# A tolerance of 10 % still catches a factor of 2 in the output, the drop or the loss.
test hand_sizing-1.1 {the hand calculation at tt agrees with the schematic steady bench} -body {
    set figures [spice::run [file join $root benches steady.sp] $netlist tt [file join $work steady] \
        -params [corner_params tt] -require {vout_v pce_pct}]
    lmap figure {vout_v pce_pct} {
        set hand [predicted $document "$figure at tt"]
        set simulated [dict get $figures $figure]
        set error [expr {abs($hand - $simulated) / $simulated}]
        if {$error > 0.10} {
            format "%s: hand %s, bench %.4f" $figure $hand $simulated
        } else {
            format ok
        }
    }
} -result {ok ok}

# the reader of the document
set cases [file join $root tests cases hand_sizing]
test hand_sizing-2.1 {a row without a number is refused} -body {
    predicted [file join $cases garbled.rst] "vout_v at tt"
} -returnCodes error -match glob -result {*row 'vout_v at tt' has no number*}

test hand_sizing-2.2 {a missing row is refused} -body {
    predicted [file join $cases garbled.rst] "pce_pct at tt"
} -returnCodes error -match glob -result {*has no row 'pce_pct at tt'*}

test hand_sizing-2.3 {a missing document is refused} -body {
    predicted [file join $cases missing.rst] "vout_v at tt"
} -returnCodes error -match glob -result {cannot read*missing.rst}

test hand_sizing-2.4 {the committed document gives both figures at tt} -body {
    lmap figure {vout_v pce_pct} {
        string is double -strict [predicted $document "$figure at tt"]
    }
} -result {1 1}

cleanupTests
