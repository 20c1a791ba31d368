package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine tables.tcl]
source [file join $root tests command.tcl]
set cases [file join $root tests cases tables]
set work [file join $root build tests tables]
file delete -force $work
file mkdir $work


proc relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# a copy of the tables in a folder of its own
proc cache_copy {name} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    foreach path [glob -directory $tables::folder *.table] {
        file copy -force $path $folder
    }
    return $folder
}

# lookups against a direct operating point
set corners {tt {tt 27} ss_cold {ss -40} ff_hot {ff 85}}
set points {
    nmos_a {nmos_switch {vgs 3.0 vds 0.1}}
    nmos_b {nmos_switch {vgs 2.7125 vds -0.455}}
    diode_a {pmos_diode {vsd 0.6}}
    diode_b {pmos_diode {vsd 0.4525}}
    stack_a {pmos_stack {vsd 0.6}}
    stack_b {pmos_stack {vsd 1.0025}}
}
set params {}
dict for {name entry} $points {
    dict for {axis value} [lindex $entry 1] {
        lappend params ${name}_$axis $value
    }
}
set number 0
dict for {corner place} $corners {
    incr number
    test tables-1.$number "lookups within 1 % of an operating point of the connected devices at $corner" -body {
        set direct [spice::run [file join $cases operating_point.sp] [file join $cases connected.spice] $corner \
            [file join $work op_$corner] -params $params -require [lmap name [dict keys $points] {set _ ${name}_id_a}]]
        set misses {}
        dict for {name entry} $points {
            lassign $entry device point
            set table [tables::current $device {*}$place $point]
            set simulated [dict get $direct ${name}_id_a]
            if {[relative $table $simulated] > 0.01} {
                lappend misses "$name table $table against $simulated"
            }
        }
        set misses
    } -result {}
}

# well connection
test tables-2.1 {forward, the well at the drain carries far more than the well at the source} -body {
    dict for {corner place} $corners {
        set diode [tables::current pmos_diode {*}$place {vsd 0.6}]
        set stack [tables::current pmos_stack {*}$place {vsd 0.6}]
        if {$diode < 5 * $stack} {
            return "$corner: pmos_diode $diode A against pmos_stack $stack A"
        }
    }
} -result {}

test tables-2.2 {reverse, the well at the source conducts and the well at the drain only leaks} -body {
    dict for {corner place} $corners {
        set diode [tables::current pmos_diode {*}$place {vsd -1.0}]
        set stack [tables::current pmos_stack {*}$place {vsd -1.0}]
        if {-$stack < 1000 * abs($diode)} {
            return "$corner: pmos_stack $stack A against pmos_diode $diode A"
        }
    }
} -result {}

# table edges
test tables-3.1 {a point on the edge of each axis is read} -body {
    list [expr {[tables::current nmos_switch tt 27 {vgs 4.5 vds 4.5}] > 0}] \
        [expr {[tables::current nmos_switch tt 27 {vgs 0 vds -1.0}] < 0}] \
        [expr {[tables::current pmos_diode tt 27 {vsd 1.5}] > 0}] \
        [expr {[tables::current pmos_stack tt 27 {vsd -4.5}] < 0}]
} -result {1 1 1 1}

test tables-3.2 {a point just outside each axis is refused} -body {
    lmap point {{vgs 4.51 vds 0.1} {vgs -0.01 vds 0.1} {vgs 3.0 vds 4.51} {vgs 3.0 vds -1.01}} {
        catch {tables::current nmos_switch tt 27 $point} message
        regexp {is outside the table} $message
    }
} -result {1 1 1 1}

test tables-3.3 {a diode voltage just outside the table is refused} -body {
    lmap vsd {1.51 -4.51} {
        catch {tables::current pmos_diode ss -40 [list vsd $vsd]} message
        set message
    }
} -result {{tables: vsd 1.51 V is outside the table, which runs from -4.5 to 1.5 V} {tables: vsd -4.51 V is outside the table, which runs from -4.5 to 1.5 V}}

test tables-3.4 {a temperature that was not swept is refused} -body {
    catch {tables::current nmos_switch tt 60 {vgs 3.0 vds 0.1}} message
    set message
} -result {tables: no table at 60 C, the tables are swept at -40, 27, 85 C}

# kit and corners
test tables-4.1 {a kit that is not there is refused by name} -body {
    set corners::kitName nokit
    set status [catch {corners::library process tt} message]
    set corners::kitName ihp-sg13g2
    list $status [string match "*no kit nokit under*" $message]
} -result {1 1}

test tables-4.2 {rectgen tables with the kit nokit ends with a message naming it} -body {
    rectgen tables --kit nokit
} -match regexp -result {^1 .*no kit nokit under }

test tables-4.3 {a corner that the kit does not have is refused by name} -body {
    lmap {kind name} {process xx res hot cap nominal} {
        catch {corners::library $kind $name} message
        set message
    }
} -result {{corners: the kit ihp-sg13g2 has no process corner 'xx', its cornerMOShv.lib has no section mos_xx} {corners: the kit ihp-sg13g2 has no res corner 'hot', its cornerRES.lib has no section res_hot} {corners: the kit ihp-sg13g2 has no cap corner 'nominal', its cornerCAP.lib has no section cap_nominal}}

test tables-4.4 {every corner of the tables and the passives is found by its section name} -body {
    lmap {kind name} {process tt process ss process ff process sf process fs res typ res bcs res wcs cap typ cap bcs cap wcs} {
        lindex [corners::library $kind $name] end
    }
} -result {mos_tt mos_ss mos_ff mos_sf mos_fs res_typ res_bcs res_wcs cap_typ cap_bcs cap_wcs}

test tables-4.5 {a process section holds the kit's parameters and includes the hv models} -body {
    set section [corners::section process ss]
    list [string is double -strict [dict get $section params sg13g2_hv_nmos_vfbo]] [lindex [dict get $section includes] 0]
} -result {1 sg13g2_moshv_mod.lib}

test tables-4.6 {the lookup refuses an unknown process corner} -body {
    rectgen lookup --device nmos_switch --corner zz --temp 27 --vgs 3.0 --vds 0.1
} -result {1 {rectgen: tables: unknown process corner 'zz', expected one of tt, ss, ff, sf, fs}}

# cached tables
test tables-5.1 {a rebuild of complete tables sweeps nothing} -body {
    set saved $tables::folder
    set tables::folder [cache_copy untouched]
    set swept [tables::build -jobs 2]
    set tables::folder $saved
    set swept
} -result 0

test tables-5.2 {a truncated table is refused by a lookup and swept anew by a build} -body {
    set saved $tables::folder
    set tables::folder [cache_copy truncated]
    set path [tables::path pmos_diode tt 27]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    catch {tables::load pmos_diode tt 27} refused
    set swept [tables::build -jobs 2]
    set tables::loaded {}
    set current [tables::current pmos_diode tt 27 {vsd 0.6}]
    set tables::folder $saved
    list $refused $swept [expr {[relative $current [tables::current pmos_diode tt 27 {vsd 0.6}]] < 1e-9}]
} -result {{tables: pmos_diode-tt-27.table is truncated, it does not end with its checksum} 1 1}

test tables-5.3 {a table with one figure changed is refused} -body {
    set saved $tables::folder
    set tables::folder [cache_copy garbled]
    set path [tables::path nmos_switch ss -40]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {\nvalues 99731\n-6} $text "\nvalues 99731\n-7"]
    close $channel
    set status [catch {tables::load nmos_switch ss -40} message]
    set tables::folder $saved
    list $status $message
} -result {1 {tables: nmos_switch-ss-m40.table is garbled, its checksum does not hold}}

test tables-5.4 {a table made from other models is refused by a lookup and swept anew by a build} -body {
    set saved $tables::folder
    set tables::folder [cache_copy stale]
    set path [tables::path pmos_stack ff 85]
    set table [tables::read_file $path]
    dict set table key [string repeat 0 64]
    tables::Write $table $path
    set tables::loaded {}
    catch {tables::load pmos_stack ff 85} refused
    set swept [tables::build -jobs 2]
    set tables::folder $saved
    list $refused $swept
} -result {{tables: pmos_stack-ff-85.table was made from other models or another deck; run bin/rectgen tables} 1}

test tables-5.5 {a missing table is refused} -body {
    set saved $tables::folder
    set tables::folder [file join $work empty]
    set tables::loaded {}
    set status [catch {tables::load nmos_switch tt 27} message]
    set tables::folder $saved
    list $status $message
} -result {1 {tables: no table for nmos_switch at tt, 27 C; run bin/rectgen tables}}

test tables-5.6 {a sweep that printed no capacitance fails} -body {
    set folder [file join $work collect]
    file mkdir $folder
    set channel [open [file join $folder sweep.dat] w]
    puts $channel " v-sweep id_a"
    for {set i 0} {$i < 5} {incr i} {
        puts $channel "[expr {$i * 0.5}] 1e-6"
    }
    close $channel
    set figures {inner_start 0 inner_stop 2.0 inner_step 0.5 cgg_f 1e-14 cjd_0v_f 3e-15}
    catch {tables::Collect pmos_diode tt 27 $folder $figures key} message
    set message
} -result {tables: pmos_diode at tt, 27 C: ngspice printed no positive cjd_3v_f}

test tables-5.7 {a sweep with a point missing fails} -body {
    set folder [file join $work short]
    file mkdir $folder
    set channel [open [file join $folder sweep.dat] w]
    puts $channel " v-sweep id_a"
    foreach v {0 0.5 1.0 1.5} {
        puts $channel "$v 1e-6"
    }
    close $channel
    set figures {inner_start 0 inner_stop 2.0 inner_step 0.5 cgg_f 1e-14 cjd_0v_f 3e-15 cjd_3v_f 2e-15}
    catch {tables::Collect pmos_diode tt 27 $folder $figures key} message
    string match "*holds 4 points, expected 5" $message
} -result 1

test tables-5.8 {a batch with one failed run fails once both have ended} -body {
    set good [file join $work batch good]
    set bad [file join $work batch bad]
    spice::prepare $good "* good\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet va = v(a)\necho \"va_v = \$&va\"\n.endc\n.end\n"
    spice::prepare $bad "* bad\nR1 a 0 1k\n.control\nop\necho \"vb_v = \$&missing\"\n.endc\n.end\n"
    set status [catch {spice::batch [list [list $good good va_v] [list $bad bad vb_v]] 2 batch} message]
    list $status [regexp {^spice: batch: 1 of 2 runs failed, first spice: bad} $message] \
        [file exists [file join $good run.log]] [file exists [file join $bad run.log]]
} -result {1 1 1 1}

test tables-5.9 {a batch returns the figures of each run in order} -body {
    set first [file join $work order first]
    set second [file join $work order second]
    spice::prepare $first "* first\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet va = v(a)\necho \"va_v = \$&va\"\n.endc\n.end\n"
    spice::prepare $second "* second\nR1 a 0 2k\nI1 0 a 1m\n.control\nop\nlet va = v(a)\necho \"va_v = \$&va\"\n.endc\n.end\n"
    lmap figures [spice::batch [list [list $second second va_v] [list $first first va_v]] 2 batch] {
        format %.3f [dict get $figures va_v]
    }
} -result {2.000 1.000}

# command line
test tables-6.1 {rectgen lookup prints the current of one finger} -body {
    rectgen lookup --device nmos_switch --corner ss --temp -40 --vgs 3.0 --vds 0.1
} -match regexp -result {^0 \{id_a = [0-9.]+e-04\}$}

test tables-6.2 {rectgen lookup refuses an unknown device, a missing voltage and a point outside} -body {
    list [rectgen lookup --device nmos_diode --corner tt --temp 27 --vsd 0.6] \
        [rectgen lookup --device nmos_switch --corner tt --temp 27 --vgs 3.0] \
        [rectgen lookup --device pmos_stack --corner tt --temp 27 --vsd 4.6] \
        [rectgen lookup --device pmos_diode --corner tt --temp 27 --vgs 0.6]
} -result {{1 {rectgen: tables: unknown device 'nmos_diode', expected one of nmos_switch, pmos_diode, pmos_stack, limiter_stack, limiter_mirror, limiter_sense}} {1 {rectgen: tables: nmos_switch needs a value of vds}} {1 {rectgen: tables: vsd 4.6 V is outside the table, which runs from -4.5 to 4.5 V}} {1 {rectgen: tables: pmos_diode has no axis vgs, its axes are vsd}}}

test tables-6.3 {rectgen lookup refuses a voltage that is not a number} -body {
    rectgen lookup --device pmos_diode --corner tt --temp 27 --vsd 0.6V
} -result {1 {rectgen: tables: pmos_diode: vsd '0.6V' is not a number}}

# the leaf configuration's signoff run
test tables-7.1 {the NMOS on-resistance of a finger within 5 % of the leaf signoff run at each corner} -body {
    set path [file join $root build signoff leaves spec values.csv]
    if {[catch {open $path} channel]} {
        error "no figures of the leaf signoff run in $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set width [dict get [leaf_table::load [file join $root layout leaf leaves.tcl]] nmos_finger width]
    set compared {}
    foreach line $lines {
        lassign [split $line ,] row corner value
        if {$row ne "nmos_finger_on_resistance"} continue
        if {![string is double -strict $value]} {
            error "cannot read '$line' in $path"
        }
        set place [dict get $corners $corner]
        set table [expr {0.1 / [tables::current nmos_switch {*}$place {vgs 3.0 vds 0.1}] * $width}]
        lappend compared $corner [expr {[relative $table $value] <= 0.05}]
    }
    lsort -stride 2 $compared
} -result {ff_hot 1 ss_cold 1 tt 1}

# drop at a forward current
test tables-8.1 {the drop at 10 uA gives 10 uA in an operating point of the connected diode} -body {
    set drop [tables::drop pmos_diode tt 27 10e-6]
    set direct [spice::run [file join $cases operating_point.sp] [file join $cases connected.spice] tt \
        [file join $work op_drop] -params [dict replace $params diode_a_vsd $drop] -require diode_a_id_a]
    set current [dict get $direct diode_a_id_a]
    list [format %.3f $drop] [expr {[relative $current 10e-6] < 0.01}]
} -result {0.487 1}

test tables-8.2 {the well at the drain lowers the drop at the same current at each corner} -body {
    dict for {corner place} $corners {
        set diode [tables::drop pmos_diode {*}$place 10e-6]
        set stack [tables::drop pmos_stack {*}$place 10e-6]
        if {$stack - $diode < 0.1} {
            return "$corner: pmos_diode $diode V against pmos_stack $stack V"
        }
    }
} -result {}

test tables-8.3 {a current beyond the table, a current that is not forward and an NMOS drop are refused} -body {
    lmap {device current} {pmos_diode 1.0 pmos_stack 0 pmos_diode -1e-6 nmos_switch 1e-3} {
        catch {tables::drop $device tt 27 $current} message
        set message
    }
} -match regexp -result {^\{tables: pmos_diode: 1.0 A is outside the table pmos_diode-tt-27\.table, which holds \S+ A at 0\.005 V to 0\.002\d+ A at 1\.5 V\} \{tables: pmos_stack: the forward current must be a positive number, got '0'\} \{tables: pmos_diode: the forward current must be a positive number, got '-1e-6'\} \{tables: a drop is found for pmos_diode, pmos_stack, limiter_stack, limiter_mirror and limiter_sense only, not for 'nmos_switch'\}$}

test tables-8.4 {rectgen lookup refuses a current written with a prefix} -body {
    rectgen lookup --device pmos_stack --corner tt --temp 27 --id 10u
} -result {1 {rectgen: tables: pmos_stack: the forward current must be a positive number, got '10u'}}

test tables-8.5 {rectgen lookup prints the drop at a current in amperes} -body {
    rectgen lookup --device pmos_stack --corner tt --temp 27 --id 1e-5
} -match regexp -result {^0 \{vsd_v = 0\.7\d+\}$}

# forward range of a drop
# the first and last forward currents that a table holds, at 0.005 V and at the top of the sweep
proc forward_range {device process temp} {
    set table [tables::load $device $process $temp]
    lassign [dict get $table axes vsd] start step count
    set values [dict get $table values]
    return [list [lindex $values [expr {int(round(-$start / $step)) + 1}]] [lindex $values end]]
}

test tables-8.6 {a current of 1e-30 A, below the table, is refused naming the current, the range and the table} -body {
    catch {tables::drop pmos_diode tt 27 1e-30} message
    set message
} -match regexp -result {^tables: pmos_diode: 1e-30 A is outside the table pmos_diode-tt-27\.table, which holds [0-9.e-]+ A at 0\.005 V to 0\.002\d+ A at 1\.5 V$}

test tables-8.7 {currents just past each end of the forward range are refused} -body {
    set refused {}
    foreach {device process temp} {pmos_diode tt 27 pmos_stack ss -40} {
        lassign [forward_range $device $process $temp] least most
        foreach current [list [expr {0.999 * $least}] [expr {1.001 * $most}]] {
            lappend refused [expr {[catch {tables::drop $device $process $temp $current} message]
                && [string match "*$current A is outside the table*" $message]}]
        }
    }
    set refused
} -result {1 1 1 1}

test tables-8.8 {currents just inside each end give drops just inside the sweep} -body {
    set drops {}
    foreach {device process temp} {pmos_diode tt 27 pmos_stack ss -40} {
        lassign [forward_range $device $process $temp] least most
        set low [tables::drop $device $process $temp [expr {1.001 * $least}]]
        set high [tables::drop $device $process $temp [expr {0.999 * $most}]]
        set top [tables::top $device $process $temp vsd]
        lappend drops [expr {$low > 0.005 && $low < 0.006}] [expr {$high > $top - 0.01 && $high < $top}]
    }
    set drops
} -result {1 1 1 1}

test tables-8.9 {rectgen lookup refuses a current of 1e-30 A} -body {
    rectgen lookup --device pmos_diode --corner tt --temp 27 --id 1e-30
} -match regexp -result {^1 \{rectgen: tables: pmos_diode: 1e-30 A is outside the table pmos_diode-tt-27\.table, which holds \S+ A at 0\.005 V to \S+ A at 1\.5 V\}$}

# planted tables under a valid checksum
# A copy of one built table in a folder of its own, with its line NUMBER (from 1) rewritten and
# the checksum made anew. The lookups then read that folder.
proc plant {folder device process temp number from to} {
    global work
    set folder [file join $work planted $folder]
    file delete -force $folder
    file mkdir $folder
    set channel [open [tables::path $device $process $temp]]
    set text [read $channel]
    close $channel
    regexp {^(.*\n)end [0-9a-f]{64}\n$} $text -> body
    set lines [split $body \n]
    set index [expr {$number - 1}]
    set line [lindex $lines $index]
    if {[string first $from $line] < 0} {
        error "line $number of the table holds no '$from'"
    }
    lset lines $index [string map [list $from $to] $line]
    set body [join $lines \n]
    set path [file join $folder [file tail [tables::path $device $process $temp]]]
    set channel [open $path w]
    puts -nonewline $channel "${body}end [tables::Hash $body]\n"
    close $channel
    return $folder
}

proc planted_lookup {folder script} {
    set saved $tables::folder
    set tables::folder $folder
    set tables::loaded {}
    set status [catch {uplevel 1 $script} result]
    set tables::folder $saved
    set tables::loaded {}
    return [list $status $result]
}

test tables-10.1 {a current of nan under a valid checksum is refused naming the file and line} -body {
    set channel [open [tables::path pmos_diode tt 27]]
    set line [lindex [split [read $channel] \n] 19]
    close $channel
    set folder [plant nan_current pmos_diode tt 27 20 [lindex $line 2] nan]
    planted_lookup $folder {tables::drop pmos_diode tt 27 1e-5}
} -result {1 {tables: pmos_diode-tt-27.table: line 20 holds 'nan', not a finite number}}

test tables-10.2 {an axis step of inf under a valid checksum is refused naming the file and line} -body {
    set folder [plant inf_step nmos_switch tt 27 7 " 0.01 " " inf "]
    planted_lookup $folder {tables::current nmos_switch tt 27 {vgs 3.0 vds 0.1}}
} -result {1 {tables: nmos_switch-tt-27.table: line 7 holds 'inf', not a finite number}}

test tables-10.3 {an axis start of -inf under a valid checksum is refused naming the file and line} -body {
    set folder [plant inf_start pmos_stack ff 85 6 " -4.5 " " -inf "]
    planted_lookup $folder {tables::current pmos_stack ff 85 {vsd 0.6}}
} -result {1 {tables: pmos_stack-ff-85.table: line 6 holds '-inf', not a finite number}}

test tables-10.4 {a capacitance of 1e400 under a valid checksum is refused naming the file and line} -body {
    set channel [open [tables::path pmos_diode ss -40]]
    set line [lindex [split [read $channel] \n] 7]
    close $channel
    set folder [plant huge_capacitance pmos_diode ss -40 8 [lindex $line 1] 1e400]
    planted_lookup $folder {tables::figure pmos_diode ss -40 cjd_0v_f}
} -result {1 {tables: pmos_diode-ss-m40.table: line 8 holds '1e400', not a finite number}}

test tables-10.5 {a value that is no number under a valid checksum is refused naming the file and line} -body {
    set channel [open [tables::path pmos_diode tt 27]]
    set line [lindex [split [read $channel] \n] 30]
    close $channel
    set folder [plant word_current pmos_diode tt 27 31 [lindex $line 0] 1.0e-6x]
    planted_lookup $folder {tables::current pmos_diode tt 27 {vsd 0.6}}
} -result {1 {tables: pmos_diode-tt-27.table: line 31: '1.0e-6x' is not a number}}

test tables-10.6 {a forward current that falls under a valid checksum is refused by a drop} -body {
    set channel [open [tables::path pmos_diode tt 27]]
    set line [lindex [split [read $channel] \n] 135]
    close $channel
    set folder [plant falling pmos_diode tt 27 136 [lindex $line 3] [lindex $line 1]]
    planted_lookup $folder {tables::drop pmos_diode tt 27 1e-5}
} -match regexp -result {^1 \{tables: pmos_diode: the forward current of pmos_diode-tt-27\.table falls to \S+ A at 0\.515 V\}$}

test tables-10.7 {a sweep that wrote a current of nan fails naming the data file and line} -body {
    set folder [file join $work collect_nan]
    file mkdir $folder
    set channel [open [file join $folder sweep.dat] w]
    puts $channel " v-sweep id_a"
    foreach v {0 0.5 1.0 1.5 2.0} current {1e-6 2e-6 nan 4e-6 5e-6} {
        puts $channel "$v $current"
    }
    close $channel
    set figures {inner_start 0 inner_stop 2.0 inner_step 0.5 cgg_f 1e-14 cjd_0v_f 3e-15 cjd_3v_f 2e-15}
    catch {tables::Collect pmos_diode tt 27 $folder $figures key} message
    set message
} -result "tables: pmos_diode at tt, 27 C: [file join $work collect_nan sweep.dat]: cannot read line 4, '1.0 nan'"

# Hand figures at tt from the kit's parameters: the oxide is 7.43 nm (NMOS) and 6.95 nm (PMOS),
# so Cox W L of the drawn gate is 20.9 fF and 19.9 fF. One finger has AD = W z1 = 3.4 um2 and
# PD = 20.68 um, so the junction at 0 V is cjorbot AD + cjorsti (PD - W) + cjorgat W, 3.32 fF
# for NMOS and 3.52 fF for PMOS.
test tables-9.1 {gate capacitance within 25 % of Cox W L} -body {
    list [expr {[relative [tables::figure nmos_switch tt 27 cgg_f] 20.9e-15] < 0.25}] \
        [expr {[relative [tables::figure pmos_diode tt 27 cgg_f] 19.9e-15] < 0.25}]
} -result {1 1}

test tables-9.2 {drain junction at 0 V within 5 % of the area and perimeter figure} -body {
    list [expr {[relative [tables::figure nmos_switch tt 27 cjd_0v_f] 3.32e-15] < 0.05}] \
        [expr {[relative [tables::figure pmos_stack tt 27 cjd_0v_f] 3.52e-15] < 0.05}]
} -result {1 1}

test tables-9.3 {the drain junction shrinks under 3.0 V of reverse bias} -body {
    lmap device {nmos_switch pmos_diode pmos_stack} {
        expr {[tables::figure $device ss -40 cjd_3v_f] < 0.8 * [tables::figure $device ss -40 cjd_0v_f]}
    }
} -result {1 1 1}

cleanupTests
