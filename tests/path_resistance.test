package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks path_resistance.tcl]
set cases [file join $root tests cases path_resistance]

# figures agree to 1e-6 relative
proc near {value expected} {
    if {abs($value - $expected) <= 1e-6 * abs($expected) || ($expected == 0 && $value == 0)} {
        return ok
    }
    return "$value, expected $expected"
}

proc resistances {file net args} {
    global cases
    set netlist [path_resistance::read [file join $cases $file]]
    set transistor [lindex [path_resistance::transistors $netlist] 0]
    set result {}
    foreach {net expected} [list $net {*}$args] {
        lappend result $net [near [path_resistance::terminal_resistance $netlist $net $transistor] $expected]
    }
    return $result
}

# exit status and last line of the command
proc run {args} {
    global root
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root checks path_resistance.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    list $status [lindex $lines end]
}

proc bridge {file limit} {
    global cases
    path_resistance::report [path_resistance::read [file join $cases $file]] \
        $path_resistance::rectifier_transistors $path_resistance::rectifier_paths $limit
}

proc path_sums {report} {
    lmap line [split [dict get $report text] \n] {
        if {![regexp {^path (.*): .* = (\S+) ohm$} $line -> name ohms]} continue
        list $name $ohms
    }
}

test path_resistance-1.1 {SPICE numbers with scale suffixes in either case} -body {
    lmap text {1.5 1m 1M 1meg 1MEG 2k 2K 3u 4n 5p 6e-3 .5 010} {
        format %.6g [path_resistance::value $text]
    }
} -result {1.5 0.001 0.001 1e+06 1e+06 2000 2000 3e-06 4e-09 5e-12 0.006 0.5 10}

# 1.5 + 0.5 + 0.25 + 0.1 + 0.05 + 0.25 = 2.65, the spur floats and the source sits on B
test path_resistance-1.2 {resistors in series, written with suffixes and a continuation} -body {
    resistances series.spice A 2.65 B 0
} -result {A ok B ok}

# A: 2 || 3 || (1 + 5) = 1
# B: the bridge B-n1 1, B-n2 2, n1-n2 3 as a star of 1/3, 1/2 and 1, then
#    1/3 + (1/2 + 4) || (1 + 5) = 1/3 + 18/7 = 61/21
test path_resistance-1.3 {parallel branches and an unbalanced bridge} -body {
    resistances parallel.spice A 1.0 B [expr {61.0 / 21}]
} -result {A ok B ok}

# P: from the far end 2, then 2 || 3 = 6/5, 2 || 11/5 = 22/21, plus 1 gives 43/21
# Q: 3 || 3 || 3 = 1, the resistor between two shorted sources carries nothing
test path_resistance-1.4 {a ladder of three fingers along a strap fed at one end} -body {
    resistances ladder.spice P [expr {43.0 / 21}] Q 1.0
} -result {P ok Q ok}

test path_resistance-1.5 {a long ladder against its recurrence} -body {
    set sections 3000
    set lines [list "* ladder" ".subckt long P Q G W"]
    lappend lines "X0 d g Q w sg13_hv_pmos w=10u l=0.4u" "R0 P n1 0.013"
    for {set i 1} {$i <= $sections} {incr i} {
        if {$i < $sections} {
            lappend lines "Rs$i n$i n[expr {$i + 1}] 0.013"
        }
        lappend lines "Rp$i n$i d 0.47"
    }
    lappend lines ".ends long"
    set netlist [path_resistance::parse [join $lines \n] long.spice]
    set transistor [lindex [path_resistance::transistors $netlist] 0]
    set far 0.47
    for {set i 1} {$i < $sections} {incr i} {
        set far [expr {1.0 / (1.0 / 0.47 + 1.0 / (0.013 + $far))}]
    }
    near [path_resistance::terminal_resistance $netlist P $transistor] [expr {0.013 + $far}]
} -result ok

test path_resistance-2.1 {fingers with drain and source swapped form one transistor} -body {
    set netlist [path_resistance::read [file join $cases swapped.spice]]
    lmap transistor [path_resistance::transistors $netlist] {
        dict with transistor {
            list $model $gate $channel $fingers $devices
        }
    }
} -result {{sg13_hv_nmos G {A B} 1 X3} {sg13_hv_pmos G {A B} 2 {X0 X1}} {sg13_hv_pmos H {A B} 1 X2}}

# PMOS at G: A 0.5 + 1 || 1 = 1, B 1 || 1 = 0.5; PMOS at H: A 1.5, B 1
test path_resistance-2.2 {terminals of swapped fingers are shorted on each net} -body {
    set netlist [path_resistance::read [file join $cases swapped.spice]]
    set transistors [path_resistance::transistors $netlist]
    set result {}
    foreach {gate net expected} {G A 1.0 G B 0.5 H A 1.5 H B 1.0} {
        set transistor [path_resistance::find_transistor $netlist $transistors sg13_hv_pmos $gate B A]
        lappend result [near [path_resistance::terminal_resistance $netlist $net $transistor] $expected]
    }
    set result
} -result {ok ok ok ok}

# MP1 at RFP 0.1 + 0.2 || (0.3 + 0.5) + 0.4 / 2 = 0.46, at VOUT 0.05 + 0.1 + 0.3 / 2 = 0.3
# MN2 at VSS 0.1 + 0.2 + 0.6 / 3 = 0.5, at RFN 0.2 + 0.1 + 1.317 / 3 = 0.739
# MP2 at RFN 0.2 + 0.4 / 2 = 0.4, at VOUT 0.05 + 0.1 + 0.2 / 2 = 0.25
# MN1 at VSS 0.1 + 0.9 / 3 = 0.4, at RFP 0.1 + 0.3 || (0.2 + 0.5) + 0.6 / 3 = 0.51
test path_resistance-3.1 {the paths of a small bridge} -body {
    set report [bridge bridge_pass.spice 2.0]
    lmap pair [path_sums $report] {
        lassign $pair name ohms
        list $name [near $ohms [dict get {"RFP high" 1.999 "RFN high" 1.56} $name]]
    }
} -result {{{RFP high} ok} {{RFN high} ok}}

test path_resistance-3.2 {every terminal of the small bridge} -body {
    set text [dict get [bridge bridge_pass.spice 2.0] text]
    set result {}
    foreach {role net expected} {MP1 RFP 0.46 MP1 VOUT 0.3 MN2 VSS 0.5 MN2 RFN 0.739
                                 MP2 RFN 0.4 MP2 VOUT 0.25 MN1 VSS 0.4 MN1 RFP 0.51} {
        if {![regexp -line "^$role +\\S+ +\\S+ +\\S+ +$net +(\\d+) +(\\S+)$" $text -> fingers ohms]} {
            lappend result "$role $net missing"
            continue
        }
        lappend result [list $role $net $fingers [near $ohms $expected]]
    }
    set result
} -result {{MP1 RFP 2 ok} {MP1 VOUT 2 ok} {MN2 VSS 3 ok} {MN2 RFN 3 ok} {MP2 RFN 2 ok} {MP2 VOUT 2 ok} {MN1 VSS 3 ok} {MN1 RFP 3 ok}}

test path_resistance-3.3 {a path 1 mohm under the limit passes} -body {
    run -limit 2 [file join $cases bridge_pass.spice]
} -result {0 {worse path: RFP high, 1.999000 ohm against a limit of 2 ohm: PASS}}

# Rn1 from 0.2 to 0.202 puts 2 mohm on both paths through RFN
test path_resistance-3.4 {a path 1 mohm past the limit fails} -body {
    run -limit 2 [file join $cases bridge_fail.spice]
} -result {1 {worse path: RFP high, 2.001000 ohm against a limit of 2 ohm: FAIL}}

test path_resistance-3.5 {the worse path is picked when it is the RFN-high one} -body {
    set report [bridge bridge_rfn_worse.spice 2.0]
    list [path_sums $report] [run -limit 2 [file join $cases bridge_rfn_worse.spice]]
} -result {{{{RFP high} 1.560000} {{RFN high} 1.999000}} {0 {worse path: RFN high, 1.999000 ohm against a limit of 2 ohm: PASS}}}

test path_resistance-3.6 {the worse path fails in either half cycle} -body {
    list [run -limit 1.9 [file join $cases bridge_pass.spice]] \
        [run -limit 1.9 [file join $cases bridge_rfn_worse.spice]]
} -result {{1 {worse path: RFP high, 1.999000 ohm against a limit of 1.9 ohm: FAIL}} {1 {worse path: RFN high, 1.999000 ohm against a limit of 1.9 ohm: FAIL}}}

# Rv2 0.0999999 beside 1e-12 ohm: MP1 at VOUT is 0.05 + 1e-12 + 0.15
test path_resistance-3.7 {a tiny resistance from Magic is solved as written} -body {
    set report [bridge tiny.spice 2.0]
    list [near [dict get $report ohms] 1.899] [dict get $report verdict]
} -result {ok PASS}

test path_resistance-3.8 {a zero on a net that is not solved only joins its nodes} -body {
    set netlist [path_resistance::read [file join $cases series.spice]]
    dict get [lindex [path_resistance::transistors $netlist] 0] gate
} -result G

# each broken input must be refused with the file and line or the missing thing named
foreach {number file pattern} {
    4.1 missing.spice          {*missing.spice: no such file}
    4.2 no_subckt.spice        {*no_subckt.spice: no .subckt}
    4.3 no_ends.spice          {*no_ends.spice: subckt cell has no .ends}
    4.4 r_no_value.spice       {*r_no_value.spice:7: resistor R4 has no value}
    4.5 r_not_number.spice     {*r_not_number.spice:7: resistor R4: 'ohms' is not a number}
    4.6 r_bad_suffix.spice     {*r_bad_suffix.spice:7: resistor R4: '30q' has an unknown suffix 'q'}
    4.7 r_extra_field.spice    {*r_extra_field.spice:7: cannot read resistor R4*}
    4.8 unknown_element.spice  {*unknown_element.spice:7: unknown element letter 'L'*}
    4.9 device_nodes.spice     {*device_nodes.spice:7: device X1 has 3 nodes*}
    4.10 other_model.spice     {*other_model.spice:78: device X10 has model 'rppd'*}
    4.11 negative.spice        {*negative.spice:51: resistor Rs2 has a negative value -0.2}
    4.12 ports_joined.spice    {*ports_joined.spice: ports VOUT and VSS are joined through resistors}
} {
    test path_resistance-$number "refuses $file" -body {
        path_resistance::read [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

test path_resistance-4.13 {refuses a folder as the netlist} -body {
    path_resistance::read $cases
} -returnCodes error -match glob -result {*cannot read*path_resistance}

foreach {number file pattern} {
    5.1 no_transistor.spice  {*no_transistor.spice: no sg13_hv_nmos transistor with gate RFP between RFN and VSS, the MN2 of the bridge}
    5.2 unreached.spice      {*unreached.spice:21: the drain of X9 reaches no port, only net island}
    5.3 zero.spice           {*zero.spice:36: resistor Rv2 on net VOUT is zero*}
    5.4 port_missing.spice   {*port_missing.spice: port VSS is not on the .subckt line of rectifier}
    5.5 port_unused.spice    {*port_unused.spice: port VSS of rectifier reaches no resistor or device}
} {
    test path_resistance-$number "refuses $file" -body {
        bridge $file 2.0
    } -returnCodes error -match glob -result $pattern
}

test path_resistance-5.6 {the command exits 1 on an error} -body {
    run -limit 2 [file join $cases zero.spice]
} -match glob -result {1 {*zero.spice:36: resistor Rv2 on net VOUT is zero*}}

test path_resistance-5.7 {the command refuses a limit that is not a positive number} -body {
    list [run -limit zero [file join $cases bridge_pass.spice]] [run -limit 0 [file join $cases bridge_pass.spice]]
} -result {{1 {path resistance: the limit 'zero' is not a positive number of ohms}} {1 {path resistance: the limit '0' is not a positive number of ohms}}}

test path_resistance-5.8 {the command refuses a missing netlist argument} -body {
    run -limit 2
} -result {1 {usage: tclsh checks/path_resistance.tcl -limit OHMS NETLIST}}

cleanupTests
