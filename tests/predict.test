package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases predict]
set limits [file join $cases probe.limits.toml]
source [file join $root checks predict.tcl]

proc compare {predicted values {limitsFile probe.limits.toml}} {
    global cases
    predict::compare [file join $cases $predicted] [file join $cases $values] [file join $cases $limitsFile]
}

# comparisons with the error in percent as the command prints it
proc table {comparisons} {
    lmap item $comparisons {
        lassign $item figure corner predicted measured error
        list $figure $corner $predicted $measured [predict::percent $error]
    }
}

proc misses {comparisons} {
    lmap item $comparisons {
        lassign $item figure corner - - error
        list $figure $corner [predict::percent $error] [predict::miss $error]
    }
}

proc worst {comparisons} {
    lmap figure {vout_v pce_pct} {
        lassign [predict::worst $comparisons $figure] corner error
        list $figure $corner [predict::percent $error]
    }
}

proc pending {file} {
    global cases
    predict::listed [file join $cases $file]
}

# exit status and output of the command
proc run {args} {
    global root
    set channel [open |[list [info nameofexecutable] [file join $root checks predict.tcl] {*}$args 2>@1]]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set errorCode [dict get $options -errorcode]
        set status [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : -1}]
    }
    list $status [string trimright $output \n]
}

proc run_case {predicted pendingFile {values values.csv}} {
    global cases limits
    run -pending [file join $cases $pendingFile] -predicted [file join $cases $predicted] \
        -values [file join $cases $values] -limits $limits
}

set expected [list {*}{
    {vout_v tt 1.02 1.00 +2.00} {vout_v ss_cold 1.128 1.20 -6.00} {vout_v ff_hot 1.456 1.40 +4.00}
    {pce_pct tt 57 60 -5.00} {pce_pct ss_cold 50.5 50 +1.00} {pce_pct ff_hot 75.6 70 +8.00}
}]

# the errors at each corner, and the worst by magnitude, whatever the order of the lines
foreach predicted {predicted.csv predicted_reversed.csv} {
    foreach values {values.csv values_reversed.csv} {
        test predict-1.1-[file rootname $predicted]-[file rootname $values] "errors at each corner, $predicted against $values" -body {
            table [compare $predicted $values]
        } -result $expected

        test predict-1.2-[file rootname $predicted]-[file rootname $values] "the worst corner of each figure by magnitude, $predicted against $values" -body {
            worst [compare $predicted $values]
        } -result {{vout_v ss_cold -6.00} {pce_pct ff_hot +8.00}}
    }
}

test predict-1.3 {the worst corner is the same with the comparisons reversed} -body {
    worst [lreverse [compare predicted.csv values.csv]]
} -result {{vout_v ss_cold -6.00} {pce_pct ff_hot +8.00}}

test predict-1.4 {a figure that was not compared has no worst corner} -body {
    predict::worst [compare predicted.csv values.csv] ripple_mv
} -returnCodes error -result {predict: no comparison of ripple_mv}

test predict-1.5 {the corner's own line is measured, not its samples or points} -body {
    lmap item [compare predicted.csv values.csv] {
        lassign $item figure corner - measured
        if {$figure ne "vout_v"} continue
        list $corner $measured
    }
} -result {{tt 1.00} {ss_cold 1.20} {ff_hot 1.40}}

test predict-1.6 {rows are found by their figure, in the corner order of the limits} -body {
    table [compare predicted.csv values_renamed.csv renamed.limits.toml]
} -result [list {*}{
    {vout_v ff_hot 1.456 1.40 +4.00} {vout_v tt 1.02 1.00 +2.00} {vout_v ss_cold 1.128 1.20 -6.00}
    {pce_pct ff_hot 75.6 70 +8.00} {pce_pct tt 57 60 -5.00} {pce_pct ss_cold 50.5 50 +1.00}
}]

test predict-1.7 {of two rows that judge steady.pce_pct the first is measured} -body {
    lmap item [compare predicted.csv values_stretch_differs.csv] {
        lassign $item figure corner - measured
        if {$figure ne "pce_pct"} continue
        list $corner $measured
    }
} -result {{tt 60} {ss_cold 50} {ff_hot 70}}

test predict-1.8 {the engine's comment line is optional} -body {
    table [compare predicted_uncommented.csv values.csv]
} -result $expected

# just inside and just past 10 %
test predict-2.1 {errors of +10.00 % are not misses, errors of +10.01 % are} -body {
    misses [compare predicted_edge_positive.csv values.csv]
} -result [list {*}{
    {vout_v tt +10.00 0} {vout_v ss_cold +10.01 1} {vout_v ff_hot +0.00 0}
    {pce_pct tt +10.00 0} {pce_pct ss_cold +10.01 1} {pce_pct ff_hot +0.00 0}
}]

test predict-2.2 {errors of -10.00 % are not misses, errors of -10.01 % are} -body {
    misses [compare predicted_edge_negative.csv values.csv]
} -result [list {*}{
    {vout_v tt -10.00 0} {vout_v ss_cold -10.01 1} {vout_v ff_hot +0.00 0}
    {pce_pct tt -10.00 0} {pce_pct ss_cold -10.01 1} {pce_pct ff_hot +0.00 0}
}]

# by hand: (1.10 - 1.00) / 1.00 is 10 % exactly, (1.1001 - 1.00) / 1.00 is 10.01 %
test predict-2.3 {the hand calculation: 1.10 against 1.00 is no miss, 1.1001 is} -body {
    set exact [expr {(1.10 - 1.00) / 1.00}]
    set past [expr {(1.1001 - 1.00) / 1.00}]
    list [predict::percent $exact] [predict::miss $exact] [predict::percent $past] [predict::miss $past]
} -result {+10.00 0 +10.01 1}

test predict-2.4 {the hand calculation through the files: tt of vout_v is 1.10 against 1.00} -body {
    lindex [compare predicted_edge_positive.csv values.csv] 0
} -match glob -result {vout_v tt 1.10 1.00 0.1000000000*}

# broken predicted figures
foreach {number file message} {
    3.1 predicted_missing.csv {predict: cannot read */predicted_missing.csv}
    3.2 predicted_empty.csv {predict: */predicted_empty.csv is empty or cut short}
    3.3 predicted_truncated.csv {predict: */predicted_truncated.csv is empty or cut short}
    3.4 predicted_garbled.csv {predict: */predicted_garbled.csv:7: cannot read 'ss_cold,vout_v,two,V'}
    3.5 predicted_nan.csv {predict: */predicted_nan.csv:7: cannot read 'ss_cold,vout_v,nan,V'}
    3.6 predicted_overflow.csv {predict: */predicted_overflow.csv:12: cannot read 'ff_hot,pce_pct,1e400,%'}
    3.7 predicted_no_figure.csv {predict: */predicted_no_figure.csv has no pce_pct at ff_hot}
    3.8 predicted_no_corner.csv {predict: */predicted_no_corner.csv has no vout_v at ss_cold}
    3.9 predicted_duplicate.csv {predict: */predicted_duplicate.csv:11: vout_v at tt is given twice}
    3.10 predicted_header.csv {predict: */predicted_header.csv:2: the header is not 'corner,figure,value,unit'}
    3.11 predicted_short_line.csv {predict: */predicted_short_line.csv:4: cannot read 'tt,pce_pct,57'}
    3.12 predicted_unit.csv {predict: */predicted_unit.csv gives vout_v at tt in 'mV', */values.csv gives dc_output in 'V'}
} {
    test predict-$number "$file fails with a message that names it" -body {
        compare $file values.csv
    } -returnCodes error -match glob -result $message
}

# broken measured figures and limits
foreach {number file message} {
    4.1 values_missing.csv {summary: cannot read */values_missing.csv}
    4.2 values_empty.csv {summary: */values_empty.csv is empty or cut short}
    4.3 values_truncated.csv {summary: */values_truncated.csv is empty or cut short}
    4.4 values_garbled.csv {summary: */values_garbled.csv:5: cannot read 'dc_output,ss_cold,two,V,layout'}
    4.5 values_nan.csv {summary: */values_nan.csv:5: cannot read 'dc_output,ss_cold,nan,V,layout'}
    4.6 values_overflow.csv {summary: */values_overflow.csv:10: cannot read 'efficiency,ff_hot,1e400,%,layout'}
    4.7 values_no_figure.csv {predict: */values_no_figure.csv has no value of efficiency at tt}
    4.8 values_no_corner.csv {predict: */values_no_corner.csv has no value of dc_output at ff_hot}
    4.9 values_zero.csv {predict: */values_zero.csv gives efficiency at ss_cold as zero, *}
    4.10 values_duplicate.csv {predict: */values_duplicate.csv gives dc_output at tt twice}
} {
    test predict-$number "$file fails with a message that names it" -body {
        compare predicted.csv $file
    } -returnCodes error -match glob -result $message
}

test predict-4.11 {limits without a row that judges steady.pce_pct fail} -body {
    compare predicted.csv values.csv no_efficiency.limits.toml
} -returnCodes error -match glob -result {predict: */no_efficiency.limits.toml has no row that judges steady.pce_pct}

test predict-4.12 {a missing limits file fails with its name} -body {
    compare predicted.csv values.csv missing.limits.toml
} -returnCodes error -match glob -result {limits: cannot read */missing.limits.toml}

# the pending rule
test predict-5.1 {an unlisted miss fails} -body {
    predict::judge probe [compare predicted_edge_positive.csv values.csv] {} signoff/pending
} -result {1 {{miss: rectgen:predict:probe:vout_v:ss_cold predicted 1.32012 measured 1.20 error +10.01 %, more than 10 % and not listed in signoff/pending} {miss: rectgen:predict:probe:pce_pct:ss_cold predicted 55.005 measured 50 error +10.01 %, more than 10 % and not listed in signoff/pending}}}

test predict-5.2 {listed misses pass and are reported} -body {
    predict::judge probe [compare predicted_edge_negative.csv values.csv] [pending pending_listed] signoff/pending
} -result {0 {{miss: rectgen:predict:probe:vout_v:ss_cold predicted 1.07988 measured 1.20 error -10.01 %, listed in signoff/pending} {miss: rectgen:predict:probe:pce_pct:ss_cold predicted 44.995 measured 50 error -10.01 %, listed in signoff/pending}}}

test predict-5.3 {one miss listed and the other not fails on the other} -body {
    lassign [predict::judge probe [compare predicted_edge_positive.csv values.csv] [pending pending_partial] signoff/pending] status lines
    list $status [lmap line $lines {regexp -inline {^miss: \S+|not listed|listed} $line}]
} -result {1 {{{miss: rectgen:predict:probe:vout_v:ss_cold}} {{miss: rectgen:predict:probe:pce_pct:ss_cold}}}}

test predict-5.4 {a listed row whose figure is within 10 % is stale and fails} -body {
    predict::judge probe [compare predicted.csv values.csv] [pending pending_stale] signoff/pending
} -result {1 {{stale pending row rectgen:predict:probe:vout_v:tt: the error is +2.00 %, within 10 %, remove the row}}}

test predict-5.5 {a listed row of a figure that is not compared is stale and fails} -body {
    predict::judge probe [compare predicted.csv values.csv] [pending pending_unknown] signoff/pending
} -result {1 {{stale pending row rectgen:predict:probe:ripple_mv:tt: probe has no such figure and corner, remove the row}}}

test predict-5.6 {the placeholder row lists nothing} -body {
    pending pending_placeholder
} -result {}

test predict-5.7 {the placeholder neither excuses a miss nor is stale} -body {
    list [lindex [predict::judge probe [compare predicted.csv values.csv] [pending pending_placeholder] p] 0] \
        [lindex [predict::judge probe [compare predicted_edge_positive.csv values.csv] [pending pending_placeholder] p] 0]
} -result {0 1}

test predict-5.8 {a row of another configuration is left alone} -body {
    predict::judge probe [compare predicted.csv values.csv] [pending pending_other] signoff/pending
} -result {0 {}}

test predict-5.9 {a missing pending list fails with its name} -body {
    pending pending_missing
} -returnCodes error -match glob -result {predict: cannot read the pending list */pending_missing}

# the command
test predict-6.1 {no miss: exit 0, one line for each figure and corner} -body {
    run_case predicted.csv pending_placeholder
} -result {0 {predict: probe vout_v tt predicted 1.02 measured 1.00 error +2.00 %
predict: probe vout_v ss_cold predicted 1.128 measured 1.20 error -6.00 %
predict: probe vout_v ff_hot predicted 1.456 measured 1.40 error +4.00 %
predict: probe pce_pct tt predicted 57 measured 60 error -5.00 %
predict: probe pce_pct ss_cold predicted 50.5 measured 50 error +1.00 %
predict: probe pce_pct ff_hot predicted 75.6 measured 70 error +8.00 %
worst: probe vout_v ss_cold error -6.00 %
worst: probe pce_pct ff_hot error +8.00 %}}

test predict-6.2 {unlisted misses: exit 1, each miss printed} -body {
    lassign [run_case predicted_edge_positive.csv pending_placeholder] status output
    list $status [lsearch -all -inline [split $output \n] miss:*]
} -match glob -result {1 {{miss: rectgen:predict:probe:vout_v:ss_cold * not listed in *pending_placeholder} {miss: rectgen:predict:probe:pce_pct:ss_cold * not listed in *pending_placeholder}}}

test predict-6.3 {listed misses: exit 0} -body {
    lassign [run_case predicted_edge_positive.csv pending_listed] status output
    list $status [llength [lsearch -all [split $output \n] {miss: *, listed in *}]]
} -result {0 2}

test predict-6.4 {a stale row: exit 1} -body {
    lassign [run_case predicted.csv pending_stale] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {stale pending row rectgen:predict:probe:vout_v:tt: * remove the row}}

test predict-6.5 {a garbled predicted file: exit 1 with its name} -body {
    run_case predicted_garbled.csv pending_placeholder
} -match glob -result {1 {predict: */predicted_garbled.csv:7: cannot read 'ss_cold,vout_v,two,V'}}

test predict-6.6 {a configuration without predicted figures: exit 1 with the path} -body {
    run -pending [file join $cases pending_placeholder] no_such_configuration
} -match glob -result {1 {predict: cannot read */build/no_such_configuration/predicted.csv}}

test predict-6.7 {a missing pending list: exit 1 with its name} -body {
    run_case predicted.csv pending_missing
} -match glob -result {1 {predict: cannot read the pending list */pending_missing}}

foreach {number arguments message} {
    6.8 {} {usage: *}
    6.9 {-corner tt implant-6m78} {predict: unknown option -corner*}
    6.10 {-predicted predicted.csv implant-6m78} {predict: -predicted, -values and -limits go together*}
    6.11 {implant-6m78 -pending} {predict: -pending needs a file*}
} {
    test predict-$number "usage errors exit with 2: '$arguments'" -body {
        run {*}$arguments
    } -match glob -result [list 2 $message]
}

# signoff's own values.csv of implant-6m78 against its limits
test predict-7.1 {the rows and nominal values of a signoff run of implant-6m78} -body {
    set limitsPath [file join $root signoff implant-6m78.limits.toml]
    set valuesPath [file join $root tests fixtures summary implant_6m78 values.csv]
    set document [limits::read $limitsPath]
    set values [summary::values $valuesPath]
    lmap figure {steady.vout_v steady.pce_pct} {
        set row [predict::row $document $figure $limitsPath]
        list $row [lmap corner [predict::corners $document $limitsPath] {
            lindex [predict::nominal $values $row $corner $valuesPath] 0
        }]
    }
} -result {{dc_output {1.30827 1.23501 1.3832}} {efficiency {67.3437 63.6718 71.2028}}}

cleanupTests
