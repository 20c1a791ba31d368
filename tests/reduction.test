package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks reduction.tcl]
set cases [file join $root tests cases reduction]
set check [file join $root checks reduction.tcl]
set temporary [exec mktemp -d -t reduction.XXXXXX]

set cell rectifier_implant_6m78
set bridge [file join $root build bridge]
set schematic [file join $bridge $cell.spice]
set reducedNetlist [file join $bridge extracted $cell.spice]
set fullNetlist [file join $bridge full $cell.spice]
set magicNetlist [file join $bridge extracted work $cell ${cell}_flat.spice]

# The test bridge lies within the tolerance everywhere, so the project's pending rows of the
# built block would be stale here.
set noPending [file join $cases pending_none.txt]
set drift [reduction::drift_limit [file join $root signoff implant-6m78.limits.toml]]

set full {vout_v 1.23482 pce_pct 63.6301 ripple_mv 3.453 drift_mv 0.007}

proc verdict {reduced} {
    global full drift
    dict get [reduction::compare $reduced $full $drift] verdict
}

proc shifted {name amount} {
    global full
    set figures $full
    dict set figures $name [expr {[dict get $full $name] + $amount}]
    return $figures
}

# exit status and output of a command, read from the child's status rather than from stderr
proc command {script args} {
    set status [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# a copy of a built file with one edit, which must change it
proc plant {name source pattern replacement} {
    global temporary
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "plant $name: '$pattern' is not in $source"
    }

    # A planted copy of the reduced netlist is sealed anew, so that the check behind the seal is tested.
    if {[regexp {^(.*\n)\* sha256 [0-9a-f]{64}\n$} $text -> body]} {
        set text [checksum::seal $body]
    }
    set path [file join $temporary $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A stand-in for ngspice first on PATH while a script runs. Files are copied beside it by name.
proc with_ngspice {standin files script} {
    global env cases temporary
    set bin [file join $temporary bin]
    file delete -force $bin
    file mkdir $bin
    file copy [file join $cases $standin] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    dict for {name source} $files {
        file copy [file join $cases $source] [file join $bin $name]
    }
    set saved $env(PATH)
    set env(PATH) "$bin:$saved"
    set status [catch {uplevel 1 $script} result options]
    set env(PATH) $saved
    return -options $options $result
}

# the result of a run that must fail before ngspice starts, else the note that it started
proc before_simulation {script} {
    global temporary
    set status [with_ngspice ngspice_marker {} {catch $script result}]
    if {[file exists [file join $temporary bin started]]} {
        return "ngspice was started"
    }
    return [list $status $result]
}

proc structure_run {reduced full {schematicPath ""}} {
    global schematic temporary magicNetlist noPending
    if {$schematicPath eq ""} {
        set schematicPath $schematic
    }
    before_simulation [list reduction::run implant-6m78 $schematicPath $reduced $full $magicNetlist ss_cold [file join $temporary run] $noPending]
}

# limits
test reduction-1.1 {figures equal to the full netlist's pass} -body {
    verdict $full
} -result PASS

test reduction-1.2 {vout_v 1.9 mV above or below passes, 2.1 mV fails} -body {
    lmap amount {1.9e-3 -1.9e-3 2.1e-3 -2.1e-3} {verdict [shifted vout_v $amount]}
} -result {PASS PASS FAIL FAIL}

test reduction-1.3 {pce_pct 0.29 points either way passes, 0.31 fails} -body {
    lmap amount {0.29 -0.29 0.31 -0.31} {verdict [shifted pce_pct $amount]}
} -result {PASS PASS FAIL FAIL}

test reduction-1.4 {ripple_mv 9.9 % either way passes, 10.1 % fails} -body {
    lmap factor {0.099 -0.099 0.101 -0.101} {verdict [shifted ripple_mv [expr {$factor * 3.453}]]}
} -result {PASS PASS FAIL FAIL}

test reduction-1.5 {the table gives both figures and the signed difference} -body {
    lindex [dict get [reduction::compare [shifted vout_v -1e-3] $full $drift] lines] 1
} -match regexp -result {^vout_v +1\.23382 +1\.23482 +-0\.001 +0\.002  pass$}

test reduction-1.6 {the table gives the drift of both runs and the limit} -body {
    lindex [dict get [reduction::compare [dict replace $full drift_mv 0.009] $full $drift] lines] end
} -match regexp -result {^drift_mv +0\.009 +0\.007 +max 1  pass$}

# inputs that cannot be judged
test reduction-2.1 {a figure missing from the reduced run fails} -body {
    verdict [dict remove $full pce_pct]
} -returnCodes error -result {reduction: the reduced netlist gave no figure pce_pct}

test reduction-2.2 {a figure missing from the full run fails} -body {
    reduction::compare $full [dict remove $full ripple_mv] $drift
} -returnCodes error -result {reduction: the full netlist gave no figure ripple_mv}

test reduction-2.3 {a figure that is no number fails} -body {
    verdict [dict replace $full vout_v 1.2.3]
} -returnCodes error -result {reduction: the reduced netlist gave vout_v '1.2.3', not a finite number}

test reduction-2.4 {no ripple on the full netlist gives no relative difference and fails} -body {
    reduction::compare $full [dict replace $full ripple_mv 0] $drift
} -returnCodes error -result {reduction: the full netlist gave ripple_mv 0, so no relative difference exists}

test reduction-2.5 {a nan figure of the reduced run fails naming the figure and the netlist} -body {
    reduction::compare [dict replace $full vout_v nan] $full $drift {reduced build/extracted/x.spice full build/full/x.spice}
} -returnCodes error -result {reduction: the reduced netlist build/extracted/x.spice gave vout_v 'nan', not a finite number}

test reduction-2.6 {an inf figure of the full run fails naming the figure and the netlist} -body {
    reduction::compare $full [dict replace $full drift_mv inf] $drift {reduced build/extracted/x.spice full build/full/x.spice}
} -returnCodes error -result {reduction: the full netlist build/full/x.spice gave drift_mv 'inf', not a finite number}

test reduction-2.7 {-nan, -inf and 1e400 fail in either run} -body {
    set messages {}
    foreach value {-nan -inf 1e400} {
        foreach which {reduced full} {
            set figures [dict create reduced $full full $full]
            dict set figures $which pce_pct $value
            catch {reduction::compare [dict get $figures reduced] [dict get $figures full] $drift} message
            lappend messages $message
        }
    }
    join $messages \n
} -result {reduction: the reduced netlist gave pce_pct '-nan', not a finite number
reduction: the full netlist gave pce_pct '-nan', not a finite number
reduction: the reduced netlist gave pce_pct '-inf', not a finite number
reduction: the full netlist gave pce_pct '-inf', not a finite number
reduction: the reduced netlist gave pce_pct '1e400', not a finite number
reduction: the full netlist gave pce_pct '1e400', not a finite number}

test reduction-2.8 {drift_mv missing from the reduced run fails} -body {
    verdict [dict remove $full drift_mv]
} -returnCodes error -result {reduction: the reduced netlist gave no figure drift_mv}

test reduction-2.9 {drift_mv missing from the full run fails} -body {
    reduction::compare $full [dict remove $full drift_mv] $drift
} -returnCodes error -result {reduction: the full netlist gave no figure drift_mv}

# corner parameters
test reduction-3.1 {the parameters of one corner are read} -body {
    spice::corner_params [file join $cases limits.toml] ss_cold
} -result {fcarrier 6.78e6 iload 2e-3 rsource 200}

test reduction-3.2 {an unknown corner fails} -body {
    spice::corner_params [file join $cases limits.toml] sf_hot
} -returnCodes error -match glob -result {limits: */limits.toml has no corner sf_hot}

test reduction-3.3 {a parameter that is no number fails naming the file and line} -body {
    spice::corner_params [file join $cases corner_garbled.toml] ff_hot
} -returnCodes error -match glob -result {limits: */corner_garbled.toml:9: params: cannot read the value 'two\}'}

test reduction-3.4 {a missing limits file fails} -body {
    spice::corner_params [file join $cases nothing.toml] tt
} -returnCodes error -match glob -result {limits: cannot read */nothing.toml}

# the command and its exit status
set none [file join $cases none.spice]

# what is wrong with the command's answer to missing netlists, empty when nothing is
proc missing_netlists {script} {
    global none
    lassign [command $script -config implant-6m78 -magic $none $none $none $none] status output
    set wrong {}
    if {$status != 1} {
        lappend wrong "exit status $status, not 1"
    }
    if {![string match "reduction: $none: no such file*reduction: FAIL" $output]} {
        lappend wrong "output '$output'"
    }
    return $wrong
}

# a copy of the command that exits 0 whatever it finds, beside links to what it reads
proc planted_command {} {
    global root temporary check
    set folder [file join $temporary planted]
    file delete -force $folder
    file mkdir [file join $folder checks]
    foreach name {engine extract benches signoff} {
        file link -symbolic [file join $folder $name] [file join $root $name]
    }
    file link -symbolic [file join $folder checks path_resistance.tcl] [file join $root checks path_resistance.tcl]
    set channel [open $check]
    set text [read $channel]
    close $channel
    if {[regsub -all {exit \[reduction::main \$argv\]} $text {reduction::main $argv; exit 0} text] != 1} {
        error "the last exit of $check was not found"
    }
    set path [file join $folder checks reduction.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test reduction-4.1 {the command exits 1 without the netlists and names them} -body {
    missing_netlists $check
} -result {}

test reduction-4.2 {a copy of the command that exits 0 on failure fails the test of 4.1} -body {
    missing_netlists [planted_command]
} -result {{exit status 0, not 1}}

test reduction-4.3 {the command without the schematic prints its usage and exits 2} -body {
    command $check -config implant-6m78 -magic $magicNetlist $reducedNetlist $fullNetlist
} -result {2 {usage: tclsh checks/reduction.tcl -config CONFIG -magic MAGIC ?-work FOLDER? ?-pending FILE? SCHEMATIC REDUCED FULL}}

test reduction-4.3.1 {the command without Magic's netlist of the same extraction prints its usage and exits 2} -body {
    lindex [command $check -config implant-6m78 $schematic $reducedNetlist $fullNetlist] 0
} -result 2

test reduction-4.4 {the command with a missing schematic exits 1 before ngspice starts} -body {
    with_ngspice ngspice_marker {} {
        lassign [command $check -config implant-6m78 -magic $magicNetlist -pending $noPending -work [file join $temporary run] $none $reducedNetlist $fullNetlist] status output
    }
    list $status [file exists [file join $temporary bin started]] $output
} -match glob -result "1 0 {reduction: $none: no such file\nreduction: 1 difference in structure, nothing simulated\nreduction: FAIL}"

test reduction-4.5 {a drift over the limit exits 1, and the copy that exits 0 fails the same test} -body {
    set files {reduced.figures steady_reduced.figures full.figures steady_full_drift_over.figures}
    with_ngspice ngspice_figures $files {
        set statuses [lmap script [list $check [planted_command]] {
            lindex [command $script -config implant-6m78 -magic $magicNetlist -pending $noPending -work [file join $temporary run] $schematic $reducedNetlist $fullNetlist] 0
        }]
    }
    set statuses
} -result {1 0}

# drift limit
test reduction-5.1 {the drift row of implant-6m78 is read by name with its bound and sense} -body {
    list [dict get $drift row] [dict get $drift bounds]
} -result {steady_state {max 1.0}}

test reduction-5.2 {drift just under the limit in both runs passes} -body {
    reduction::compare [dict replace $full drift_mv 0.99] [dict replace $full drift_mv 0.99] $drift
} -match glob -result {*failures {} verdict PASS}

test reduction-5.3 {reduced drift just over and full just under fails naming the reduced run} -body {
    dict get [reduction::compare [dict replace $full drift_mv 1.01] [dict replace $full drift_mv 0.99] $drift] failures
} -match glob -result {{reduction: drift_mv of the reduced run is 1.01 mV, over the limit max = 1 mV of row steady_state in */signoff/implant-6m78.limits.toml}}

test reduction-5.4 {full drift just over and reduced just under fails naming the full run} -body {
    dict get [reduction::compare [dict replace $full drift_mv 0.99] [dict replace $full drift_mv 1.01] $drift] failures
} -match glob -result {{reduction: drift_mv of the full run is 1.01 mV, over the limit max = 1 mV of row steady_state in */signoff/implant-6m78.limits.toml}}

test reduction-5.5 {drift just over in both runs fails naming both} -body {
    set result [reduction::compare [dict replace $full drift_mv 1.01] [dict replace $full drift_mv 1.02] $drift]
    list [dict get $result verdict] [llength [dict get $result failures]] [lindex [dict get $result lines] end]
} -match regexp -result {^FAIL 2 \{drift_mv +1\.01 +1\.02 +max 1  FAIL\}$}

test reduction-5.6 {a lower bound in the row is judged as one} -body {
    set low [reduction::drift_limit [file join $cases drift_min.toml]]
    lmap value {1.01 0.99} {dict get [reduction::compare [dict replace $full drift_mv $value] [dict replace $full drift_mv 1.5] $low] failures}
} -match glob -result {{} {{reduction: drift_mv of the reduced run is 0.99 mV, under the limit min = 1 mV of row steady_state in *drift_min.toml}}}

test reduction-5.7 {a limits file without the row fails naming it} -body {
    reduction::drift_limit [file join $cases drift_no_row.toml]
} -returnCodes error -match glob -result {limits: */drift_no_row.toml has no row steady_state}

test reduction-5.8 {a row without a bound fails naming the file} -body {
    reduction::drift_limit [file join $cases drift_no_bound.toml]
} -returnCodes error -match glob -result {reduction: */drift_no_bound.toml:3: row steady_state has no bound, neither max nor min}

test reduction-5.9 {a bound that cannot be read fails naming the file and line} -body {
    reduction::drift_limit [file join $cases drift_garbled.toml]
} -returnCodes error -match glob -result {limits: */drift_garbled.toml:6: max: cannot read the value '1.0.0'}

test reduction-5.10 {a row of another figure fails} -body {
    reduction::drift_limit [file join $cases drift_other_figure.toml]
} -returnCodes error -match glob -result {reduction: */drift_other_figure.toml:3: row steady_state holds figure 'steady.ripple_mv', not steady.drift_mv}

test reduction-5.11 {a row named twice fails} -body {
    reduction::drift_limit [file join $cases drift_twice.toml]
} -returnCodes error -match glob -result {limits: */drift_twice.toml:9: row steady_state is named twice}

test reduction-5.12 {a missing limits file fails naming it} -body {
    reduction::drift_limit [file join $cases nothing.toml]
} -returnCodes error -match glob -result {limits: cannot read */nothing.toml}

# structure, before any run
test reduction-6.1 {the built netlists match the schematic and each other} -body {
    reduction::differences $schematic $reducedNetlist $fullNetlist
} -result {}

test reduction-6.2 {the reduced netlist without the one resistor of a terminal fails before simulation} -body {
    # RFN_a2r1g1_channel is the one node of the reduced netlist that a single resistor reaches
    set path [plant no_resistor.spice $reducedNetlist {^R\d+ RFN RFN_a2r1g1_channel \S+\n} ""]
    structure_run $path $fullNetlist
} -match glob -result "1 {reduction: $temporary/no_resistor.spice:*: the drain of Xa2r1g1 reaches no port, only net RFN_a2r1g1_channel\nreduction: 1 difference in structure, nothing simulated}"

test reduction-6.3 {the reduced netlist with a terminal node renamed fails before simulation} -body {
    set path [plant renamed.spice $reducedNetlist {^(Xa1r1g1 \S+ \S+ )VSS_a1r1g1_channel } {\1VSS_a1r1g1_source }]
    structure_run $path $fullNetlist
} -match glob -result "1 {reduction: $temporary/renamed.spice:3: the source of Xa1r1g1 reaches no port, only net VSS_a1r1g1_source\nreduction: 1 difference in structure, nothing simulated}"

test reduction-6.4 {the reduced netlist with a gate moved to the other input fails with every difference} -body {
    set path [plant moved.spice $reducedNetlist {^(Xa1r1g1 \S+ )RFN_a1r1g1_gate } {\1RFP_a2r1g1_gate }]
    structure_run $path $fullNetlist
} -match glob -result "1 {reduction: no sg13_hv_nmos l=0.45u between RFP and VSS, gate RFN, bulk VSS in $temporary/moved.spice, $fullNetlist has 25 fingers
reduction: sg13_hv_nmos l=0.45u between RFP and VSS, gate RFP, bulk VSS with 25 fingers in $temporary/moved.spice has no counterpart in $fullNetlist
reduction: no sg13_hv_nmos l=0.45u between RFP and VSS, gate RFN, bulk VSS in $temporary/moved.spice, $schematic has 25 fingers
reduction: sg13_hv_nmos l=0.45u between RFP and VSS, gate RFP, bulk VSS with 25 fingers in $temporary/moved.spice has no counterpart in $schematic
reduction: 4 differences in structure, nothing simulated}"

test reduction-6.5 {the full netlist without one finger fails before simulation} -body {
    set path [plant no_finger.spice $fullNetlist {^X0 [^\n]*\n} ""]
    structure_run $reducedNetlist $path
} -result [list 1 "reduction: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 100 fingers in $reducedNetlist against 99 fingers in $temporary/no_finger.spice
reduction: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 1000 um in $reducedNetlist against 990 um in $temporary/no_finger.spice
reduction: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 99 fingers in $temporary/no_finger.spice against 100 fingers in $schematic
reduction: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 990 um in $temporary/no_finger.spice against 1000 um in $schematic
reduction: 4 differences in structure, nothing simulated"]

test reduction-6.6 {a finger missing from both netlists is caught by the schematic} -body {
    set fewer [plant fewer_finger.spice $fullNetlist {^X0 [^\n]*\n} ""]
    set shorter [plant shorter_group.spice $reducedNetlist {^(Xa4r1g1 [^\n]*) w=250u l=0.4u ng=25 } {\1 w=240u l=0.4u ng=24 }]
    lassign [structure_run $shorter $fewer] status message
    list $status [llength [split $message \n]] [lsearch -all -inline -glob [split $message \n] "*in $schematic"]
} -result [list 1 5 [list \
    "reduction: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 99 fingers in $temporary/fewer_finger.spice against 100 fingers in $schematic" \
    "reduction: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 990 um in $temporary/fewer_finger.spice against 1000 um in $schematic" \
    "reduction: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 99 fingers in $temporary/shorter_group.spice against 100 fingers in $schematic" \
    "reduction: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 990 um in $temporary/shorter_group.spice against 1000 um in $schematic"]]

test reduction-6.7 {a missing schematic fails before simulation naming it} -body {
    structure_run $reducedNetlist $fullNetlist [file join $temporary none.spice]
} -result [list 1 "reduction: $temporary/none.spice: no such file\nreduction: 1 difference in structure, nothing simulated"]

test reduction-6.8 {a missing schematic does not hide a finger missing from the full netlist} -body {
    set path [plant no_finger.spice $fullNetlist {^X0 [^\n]*\n} ""]
    lassign [structure_run $reducedNetlist $path [file join $temporary none.spice]] status message
    list $status [llength [split $message \n]] [lindex [split $message \n] 0]
} -result [list 1 4 "reduction: $temporary/none.spice: no such file"]

# the seal, the wiring and the capacitance
test reduction-6.9 {a reduced netlist changed after the reducer wrote it fails before simulation} -body {
    set channel [open $reducedNetlist]
    set text [read $channel]
    close $channel
    if {![regsub -line {^(R78 \S+ \S+) \S+$} $text {\1 1.0} text]} {
        error "no R78 in $reducedNetlist"
    }
    set path [file join $temporary edited.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    structure_run $path $fullNetlist
} -result [list 1 "reduction: the reduced netlist $temporary/edited.spice was changed after it was written, its checksum does not hold\nreduction: 1 difference in structure, nothing simulated"]

test reduction-6.10 {a reduced netlist without its checksum line fails before simulation} -body {
    set path [plant bare.spice $reducedNetlist {^(R78 \S+ \S+ \S+)$} {\1}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {\* sha256 [0-9a-f]{64}\n$} $text {}]
    close $channel
    structure_run $path $fullNetlist
} -result [list 1 "reduction: the reduced netlist $temporary/bare.spice does not end with the checksum line that its writer adds\nreduction: 1 difference in structure, nothing simulated"]

test reduction-6.11 {a feed resistor taken out of the mesh fails on the resistance to the terminals} -body {
    set path [plant no_feed.spice $reducedNetlist {^R3 VSS VSS_a2r1g1_channel \S+\n} ""]
    lassign [structure_run $path $fullNetlist] status message
    list $status [lsearch -all -inline -glob [split $message \n] "reduction: the *"]
} -match glob -result {1 {{reduction: the source of MN1 is 0.478229 ohm from its port in */no_feed.spice against 0.471640 ohm in *_flat.spice, more than 0.5 % apart} {reduction: the source of MN2 is 3.838468 ohm from its port in */no_feed.spice against 0.442899 ohm in *_flat.spice, more than 0.5 % apart} {reduction: the bulk of MN2 is 1.704076 ohm from its port in */no_feed.spice against 1.361001 ohm in *_flat.spice, more than 0.5 % apart} {reduction: the source of MN2 is * ohm from its port in */no_feed.spice against 0.440596 ohm in *, more than 3 % apart} {reduction: the bulk of MN2 is 1.704076 ohm from its port in */no_feed.spice against 1.358722 ohm in *full/*, more than 3 % apart} {reduction: the wiring of the reduced netlist differs from the full one, nothing simulated}}}

test reduction-6.12 {the smallest capacitor taken out fails on the capacitance between its ports} -body {
    set path [plant no_capacitor.spice $reducedNetlist {^C25 [^\n]*\n} ""]
    lassign [structure_run $path $fullNetlist] status message
    list $status [lsearch -all -inline -glob [split $message \n] "reduction: *fF*"]
} -match glob -result {1 {{reduction: 13.5795 fF between VOUT and VSS in */no_capacitor.spice against 13.8144 fF in *}}}

test reduction-6.13 {the capacitance between the ports of the two built netlists against a hand sum} -body {
    set netlist [structure::parse ".subckt pair A B\nX1 A B A B sg13_hv_nmos w=10u l=0.45u\nR1 A a1 1\nR2 B b1 1\nC1 a1 b1 2f\nC2 A b1 3f\nC3 a1 a1 5f\n.ends pair\n" pair.spice]
    set pairs [reduction::port_capacitance $netlist]
    lmap key [lsort [dict keys $pairs]] {list $key [format %.3g [expr {[dict get $pairs $key] * 1e15}]]}
} -result {{{A A} 5} {{A B} 5}}

# terminals apart from signoff's netlist against the pending list
set apart {{MN1 drain {the drain of MN1 is apart}} {MN2 drain {the drain of MN2 is apart}}}

test reduction-6.14 {a listed terminal is a known miss and an unlisted one fails} -body {
    reduction::listed implant-6m78 $apart [file join $cases pending_mn1.txt]
} -match glob -result {{{known miss, listed in */pending_mn1.txt: the drain of MN1 is apart}} {{reduction: the drain of MN2 is apart}}}

test reduction-6.15 {a listed terminal that is not apart is a stale row} -body {
    lindex [reduction::listed implant-6m78 [lrange $apart 0 0] [file join $cases pending_stale.txt]] 1
} -result {{reduction: stale pending row rectgen:reduction:implant-6m78:MP1:source, the source of MP1 is within the tolerance, remove the row}}

test reduction-6.16 {a row of another configuration lists nothing here} -body {
    lindex [reduction::listed implant-6m78 [lrange $apart 0 0] [file join $cases pending_other.txt]] 1
} -result {{reduction: the drain of MN1 is apart}}

test reduction-6.17 {a missing pending list fails} -body {
    reduction::listed implant-6m78 {} [file join $cases no_pending.txt]
} -returnCodes error -match glob -result {reduction: cannot read the pending list */no_pending.txt}

# The reduced netlist is held to Magic's full netlist of its own extraction within 0.5 %.
test reduction-6.18 {the bridge's reduced netlist lies within 0.5 % of Magic's netlist of the same extraction} -body {
    lassign [reduction::wiring $schematic $reducedNetlist $fullNetlist $magicNetlist] lines failures apart
    list [llength $lines] $failures $apart
} -result {17 {} {}}

test reduction-6.19 {Magic's netlist with the first resistor at RFP raised to 100 ohm fails against the reduced one} -body {
    set planted [plant magic_raised.spice $magicNetlist {^(R\d+ RFP RFP\.n\d+ )\S+$} {\1100}]
    lassign [reduction::wiring $schematic $reducedNetlist $fullNetlist $planted] lines failures apart
    list [expr {[llength $failures] > 0}] [string match "*against * ohm in *magic_raised.spice, more than 0.5 % apart" [lindex $failures 0]]
} -result {1 1}

# runs on a stand-in for ngspice
test reduction-7.1 {a drift over the limit in the full run fails the run naming the run and the limit} -body {
    with_ngspice ngspice_figures {reduced.figures steady_reduced.figures full.figures steady_full_drift_over.figures} {
        set result [reduction::run implant-6m78 $schematic $reducedNetlist $fullNetlist $magicNetlist ss_cold [file join $temporary run] $noPending]
    }
    list [dict get $result verdict] [lrange [split [dict get $result text] \n] end-1 end]
} -match glob -result {FAIL {{reduction: drift_mv of the full run is 1.01 mV, over the limit max = 1 mV of row steady_state in */signoff/implant-6m78.limits.toml} {reduction: FAIL}}}

test reduction-7.2 {a nan drift from the reduced run fails naming the figure and the netlist} -body {
    with_ngspice ngspice_figures {reduced.figures steady_reduced_drift_nan.figures full.figures steady_full.figures} {
        reduction::run implant-6m78 $schematic $reducedNetlist $fullNetlist $magicNetlist ss_cold [file join $temporary run] $noPending
    }
} -returnCodes error -match glob -result "reduction: the reduced netlist $reducedNetlist*drift_mv*'nan'*not a finite number*"

test reduction-7.3 {a reduced run that prints no drift_mv fails} -body {
    with_ngspice ngspice_figures {reduced.figures steady_reduced_no_drift.figures full.figures steady_full.figures} {
        reduction::run implant-6m78 $schematic $reducedNetlist $fullNetlist $magicNetlist ss_cold [file join $temporary run] $noPending
    }
} -returnCodes error -match glob -result "reduction: the reduced netlist $reducedNetlist: spice: steady.sp at ss_cold printed no figure drift_mv; see *"

test reduction-7.4 {an ngspice that hangs is stopped by the guard and fails naming the deck} -setup {
    set guarded [info exists ::spice::guard_s]
    if {$guarded} {
        set savedGuard $::spice::guard_s
    }
    set ::spice::guard_s 3
} -body {
    with_ngspice ngspice_hung {} {
        reduction::run implant-6m78 $schematic $reducedNetlist $fullNetlist $magicNetlist ss_cold [file join $temporary run] $noPending
    }
} -cleanup {
    if {$guarded} {
        set ::spice::guard_s $savedGuard
    } else {
        unset ::spice::guard_s
    }
} -returnCodes error -match glob -result "reduction: the reduced netlist $reducedNetlist: spice: steady.sp at ss_cold: ngspice ran past the guard of 3 s and was stopped; see *run.log"

# the one run of the real netlists, about 21 s of CPU
test reduction-8.1 {the built netlists pass with both drifts under the limit} -body {
    set result [reduction::run implant-6m78 $schematic $reducedNetlist $fullNetlist $magicNetlist ss_cold [file join $temporary real] $noPending]
    set lines [split [dict get $result text] \n]
    list [dict get $result verdict] [lsearch -inline -glob $lines drift_mv*]
} -match regexp -result {^PASS \{drift_mv +0\.0\d+ +0\.0\d+ +max 1  pass\}$}

file delete -force $temporary
cleanupTests
