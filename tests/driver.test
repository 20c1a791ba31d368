package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases driver]

# exit code, last line and whole output of one driver run
proc runDriver {folder pending args} {
    global root cases
    set command [list [info nameofexecutable] [file join $root tests all.tcl] \
        -dir [file join $cases $folder] -pending [file join $cases $pending] {*}$args]
    set channel [open |[concat $command [list 2>@1]]]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set errorCode [dict get $options -errorcode]
        set code [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : -1}]
    }
    set lines [split [string trimright $output \n] \n]
    return [list $code [lindex $lines end] $output]
}

test driver-1.1 {a passing folder with an empty pending list} {
    lrange [runDriver pass pending_empty] 0 1
} {0 {2 passed, 0 failed}}

test driver-1.2 {a failure not on the pending list} {
    lrange [runDriver fail pending_empty] 0 1
} {1 {1 passed, 1 failed}}

test driver-1.3 {a failure on the pending list is a known miss} {
    lassign [runDriver fail pending_known] code last output
    list $code $last [regexp {known miss: fixture-fail-2} $output]
} {0 {1 passed, 1 failed} 1}

test driver-1.4 {a pending row for a passing test is stale} {
    lassign [runDriver pass pending_stale] code last output
    list $code $last [regexp {stale pending row rectgen:test:fixture-pass-1} $output]
} {1 {2 passed, 0 failed} 1}

test driver-1.5 {a pending row for a test that was not run is stale} {
    lrange [runDriver pass pending_known] 0 1
} {1 {2 passed, 0 failed}}

test driver-1.6 {the placeholder row is ignored} {
    lrange [runDriver pass pending_placeholder] 0 1
} {0 {2 passed, 0 failed}}

test driver-1.7 {a file with a syntax error fails} {
    lassign [runDriver syntax pending_empty] code last output
    list $code $last [regexp {FAILED file syntax.test} $output]
} {1 {1 passed, 1 failed} 1}

test driver-1.8 {a file whose process exits early fails} {
    lassign [runDriver crash pending_empty] code last output
    list $code $last [regexp {FAILED file crash.test: its process exited with 3} $output]
} {1 {1 passed, 1 failed} 1}

test driver-1.9 {a skipped test counts as failed} {
    lassign [runDriver skip pending_empty] code last output
    list $code $last [regexp {FAILED fixture-skip-2: skipped} $output]
} {1 {1 passed, 1 failed} 1}

test driver-1.10 {a folder without test files fails} {
    lrange [runDriver . pending_empty] 0 1
} {1 {0 passed, 0 failed}}

test driver-1.11 {a missing pending list fails} {
    lrange [runDriver pass pending_missing] 0 1
} {1 {2 passed, 0 failed}}

test driver-1.12 {a file that exits with 0 before its last test fails} {
    lassign [runDriver early_exit pending_empty] code last output
    list $code $last [regexp {FAILED file early_exit.test: it called exit 0 before its end} $output]
} {1 {1 passed, 1 failed} 1}

test driver-1.13 {a file that exits with 0 before any test fails} {
    lassign [runDriver first_exit pending_empty] code last output
    list $code $last [regexp {FAILED file first_exit.test: it called exit 0 before its end} $output]
} {1 {0 passed, 1 failed} 1}

test driver-1.14 {a file that never reaches cleanupTests fails} {
    lassign [runDriver no_cleanup pending_empty] code last output
    list $code $last [regexp {FAILED file no_cleanup.test: it printed no tcltest summary} $output]
} {1 {1 passed, 1 failed} 1}

test driver-1.15 {a file that defines a test it never runs fails} {
    lassign [runDriver not_run pending_empty] code last output
    list $code $last [regexp {FAILED file not_run.test: it defines fixture-run-2 but did not run it} $output]
} {1 {1 passed, 1 failed} 1}

# one file of a folder
test driver-1.16 {-only runs the passing file alone} {
    lrange [runDriver two pending_empty -only pass.test] 0 1
} {0 {2 passed, 0 failed}}

test driver-1.17 {-only runs the failing file alone} {
    lrange [runDriver two pending_empty -only fail.test] 0 1
} {1 {1 passed, 1 failed}}

test driver-1.18 {-only with a file that the folder lacks fails} {
    lassign [runDriver two pending_empty -only missing.test] code last
    list $code [string match "no test file missing.test in */driver/two" $last]
} {1 1}

test driver-1.19 {a listed miss in a file that -only leaves out is not stale} {
    lrange [runDriver two pending_known -only pass.test] 0 1
} {0 {2 passed, 0 failed}}

test driver-1.20 {a stale row in the file that -only runs still fails} {
    lassign [runDriver two pending_stale -only pass.test] code last output
    list $code $last [regexp {stale pending row rectgen:test:fixture-pass-1} $output]
} {1 {2 passed, 0 failed} 1}

cleanupTests
