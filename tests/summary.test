package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases summary]
set limits [file join $cases limits.toml]
set work [file join $root build test summary]
file delete -force $work
file mkdir $work
source [file join $root checks summary.tcl]

# the named fields of one summary row
proc pick {rows name fields} {
    foreach row $rows {
        if {[dict get $row row] eq $name} {
            return [lmap field $fields {dict get $row $field}]
        }
    }
    error "no row $name"
}

proc summarise {values} {
    global limits cases
    summary::rows $limits [file join $cases $values]
}

# exit status and output of the command
proc run {args} {
    global root
    set channel [open |[list [info nameofexecutable] [file join $root checks summary.tcl] {*}$args 2>@1]]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set errorCode [dict get $options -errorcode]
        set status [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : -1}]
    }
    list $status [string trimright $output \n]
}

set span {least least_at greatest greatest_at worse_at margin}

# order of the lines
foreach file {ascending descending} {
    test summary-1.1-$file "a min-limited row: least, greatest and the worse end by value, $file" -body {
        pick [summarise $file.csv] dc_output $span
    } -result {2.11 ss_cold 2.38 ff_hot ss_cold 0.11}

    test summary-1.2-$file "a max-limited row: least, greatest and the worse end by value, $file" -body {
        pick [summarise $file.csv] ripple $span
    } -result {3.3 ff_hot 3.5 ss_cold ss_cold 16.5}

    test summary-1.3-$file "a row with both limits takes the end nearer its limit, $file" -body {
        pick [summarise $file.csv] ldo_output $span
    } -result {1.77 ff_hot 1.84 ss_cold ss_cold 0.014}

    test summary-1.4-$file "the typical value is the one at tt, $file" -body {
        lmap name {dc_output ripple ldo_output} {pick [summarise $file.csv] $name typical}
    } -result {2.25 3.4 1.8}
}

# by hand: 2.11 - 2.0, 20 - 3.5 and 1.854 - 1.84, each the smaller margin of its row
test summary-1.5 {the margins of the hand calculation} -body {
    set rows [summarise ascending.csv]
    list [expr {abs([pick $rows dc_output margin] - (2.11 - 2.0)) < 1e-9}] \
        [expr {abs([pick $rows ripple margin] - (20 - 3.5)) < 1e-9}] \
        [expr {abs([pick $rows ldo_output margin] - (1.854 - 1.84)) < 1e-9}]
} -result {1 1 1}

test summary-1.6 {a figure that is not tied to a corner is its own typical value} -body {
    pick [summarise ascending.csv] area {least greatest typical margin values}
} -result {6287.888 6287.888 6287.888 93712.112 1}

# just past each limit
test summary-2.1 {a value just under a min limit gives a negative margin} -body {
    pick [summarise past.csv] dc_output {worse_at margin}
} -result {ss_cold -0.001}

test summary-2.2 {a value just over a max limit gives a negative margin} -body {
    pick [summarise past.csv] ripple {worse_at margin}
} -result {ss_cold -0.001}

test summary-2.3 {of two ends past their limits the one further past is the worse} -body {
    pick [summarise past.csv] ldo_output {least_at greatest_at worse_at margin}
} -result {ff_hot ss_cold ff_hot -0.001}

# mismatch samples
test summary-3.1 {samples at two corners: least and greatest over all of them} -body {
    pick [summarise samples.csv] limiter_clamp_mismatch {least least_at greatest greatest_at worse_at margin values}
} -result {2.58 {ss_cold sample 3} 2.93 {ss_cold sample 2} {ss_cold sample 2} 0.47 6}

test summary-3.2 {the typical value of sampled rows is the mean of the samples at tt} -body {
    pick [summarise samples.csv] limiter_clamp_mismatch typical
} -result 2.86

test summary-3.3 {a row without a limit has no margin and no worse end} -body {
    pick [summarise samples.csv] limiter_knee {least greatest worse_at margin}
} -result {2.41 2.41 {} {}}

# rows that were not measured
test summary-4.1 {a row measured nowhere keeps no value} -body {
    pick [summarise samples.csv] dc_output {least greatest typical margin values}
} -result {{} {} {} {} 0}

test summary-4.2 {the table prints such a row as not measured} -body {
    set lines [split [summary::table [summarise samples.csv]] \n]
    set line [lsearch -inline $lines {dc_output *}]
    regexp {^dc_output\s+V\s+not measured\s+>= 2.0\s+0$} $line
} -result 1

test summary-4.3 {the CSV leaves the values of such a row empty} -body {
    set lines [split [summary::csv [summarise samples.csv]] \n]
    list [lindex $lines 0] [lsearch -inline $lines {dc_output,*}]
} -result {row,figure,unit,least,least_at,greatest,greatest_at,typical,min,max,worse_at,margin,values,stretch dc_output,steady.vout_v,V,,,,,,2.0,,,,0,0}

# broken inputs
foreach {number file message} {
    5.1 missing.csv {summary: cannot read */missing.csv}
    5.2 empty.csv {summary: */empty.csv is empty or cut short}
    5.3 truncated.csv {summary: */truncated.csv is empty or cut short}
    5.4 garbled.csv {summary: */garbled.csv:3: cannot read 'dc_output,ss_cold,two,V,layout'}
    5.5 not_finite.csv {summary: */not_finite.csv:3: cannot read 'dc_output,ss_cold,nan,V,layout'}
    5.6 short_line.csv {summary: */short_line.csv:2: cannot read 'dc_output,tt,2.25,V'}
    5.7 wrong_header.csv {summary: */wrong_header.csv:1: the header is not 'row,where,value,unit,netlist'}
    5.8 extra_row.csv {summary: */extra_row.csv holds the row efficiency, which */limits.toml lacks}
    5.9 wrong_unit.csv {summary: */wrong_unit.csv: dc_output at tt is in 'mV', the limits give 'V'}
} {
    test summary-$number "$file fails with a message that names it" -body {
        summarise $file
    } -returnCodes error -match glob -result $message
}

test summary-5.10 {a missing limits file fails with its name} -body {
    summary::rows [file join $cases missing.toml] [file join $cases ascending.csv]
} -returnCodes error -match glob -result {limits: cannot read */missing.toml}

# the command
test summary-6.1 {the command writes the CSV and prints the table} -body {
    set out [file join $work ascending.csv]
    lassign [run -limits $limits -values [file join $cases ascending.csv] -out $out] status output
    set channel [open $out]
    set written [read $channel]
    close $channel
    list $status [lindex [split $output \n] 2] [expr {$written eq [summary::csv [summarise ascending.csv]]}]
} -match glob -result {0 {dc_output *2.11 *ss_cold *2.38 *ff_hot *2.25 *>= 2.0 *0.11 *3} 1}

test summary-6.2 {the command fails on a garbled file and writes nothing} -body {
    set out [file join $work garbled.csv]
    lassign [run -limits $limits -values [file join $cases garbled.csv] -out $out] status output
    list $status $output [file exists $out]
} -match glob -result {1 {summary: */garbled.csv:3: cannot read *} 0}

test summary-6.3 {a configuration without values fails with the path} -body {
    run no_such_configuration
} -match glob -result {1 {limits: cannot read */signoff/no_such_configuration.toml}}

test summary-6.4 {-limits without -values and -out is refused} -body {
    run -limits $limits
} -match glob -result {2 {summary: -limits, -values and -out go together*}}

test summary-6.5 {an unknown option is refused} -body {
    run -corner tt
} -match glob -result {2 {summary: unknown option -corner*}}

# Least and Greatest of signoff's spec/table.md, which rounds them to five digits, each
# against the summary of the values.csv of the same run: {row column equal}
proc against_table {limitsPath folder} {
    set rows [summary::rows $limitsPath [file join $folder values.csv]]
    set about {}
    foreach table [limits::tables [limits::read $limitsPath] spec] {
        dict set about [dict get $table about] [dict get $table name]
    }
    set channel [open [file join $folder table.md]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lmap cell [split [string trim [lindex $lines 0] |] |] {string trim $cell}]
    set compared {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        set name [dict get $about [lindex $cells [lsearch $header Row]]]
        lassign [pick $rows $name {least greatest}] least greatest
        foreach column {Least Greatest} ours [list $least $greatest] {
            set theirs [lindex $cells [lsearch $header $column]]
            if {$theirs eq "" || $ours eq ""} {
                lappend compared [list $name $column [expr {$theirs eq $ours}]]
            } else {
                lappend compared [list $name $column [expr {abs($ours - $theirs) <= 5e-5 * abs($theirs)}]]
            }
        }
    }
    return $compared
}

test summary-7.1 {least and greatest equal those of signoff's table of a run with samples and points} -body {
    against_table [file join $cases leaves_probe.limits.toml] [file join $root tests fixtures summary leaves_probe]
} -result {{nmos_finger_on_resistance Least 1} {nmos_finger_on_resistance Greatest 1} {pmos_finger_on_resistance Least 1} {pmos_finger_on_resistance Greatest 1}}

test summary-7.2 {least and greatest equal those of signoff's table of implant-6m78, rows not measured included} -body {
    set compared [against_table [file join $root signoff implant-6m78.limits.toml] [file join $root tests fixtures summary implant_6m78]]
    list [llength $compared] [lsort -unique [lmap item $compared {lindex $item 2}]]
} -result {30 1}

test summary-7.3 {the run's least and greatest lie at samples and points, not at the first line} -body {
    set rows [summary::rows [file join $cases leaves_probe.limits.toml] \
        [file join $root tests fixtures summary leaves_probe values.csv]]
    list [pick $rows nmos_finger_on_resistance {least_at greatest_at}] [pick $rows pmos_finger_on_resistance {least_at greatest_at worse_at}]
} -result {{{ss_cold sample 2} {tt sample 1}} {{ff_hot vdd=3.0} {ss_cold vdd=2.5} {ss_cold vdd=2.5}}}

test summary-5.10 {a configuration's own row follows the rows of the limits file that it includes} -body {
    set rows [summary::rows [file join $cases own_rows.toml] [file join $cases extra_row.csv]]
    list [lmap row $rows {dict get $row row}] [dict get [lindex $rows end] least]
} -result {{dc_output ripple ldo_output limiter_clamp_mismatch limiter_knee area efficiency} 67.3}

cleanupTests
