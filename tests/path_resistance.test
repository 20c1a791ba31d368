package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks path_resistance.tcl]
set cases [file join $root tests cases path_resistance]
set schematic [file join $cases bridge_schematic.spice]
set cell rectifier_implant_6m78
set full [file join $root build bridge full $cell.spice]
set built [file join $root build bridge $cell.spice]
set work [exec mktemp -d -t path_resistance.XXXXXX]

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

proc bridge {file limit {schematicFile bridge_schematic.spice}} {
    global cases
    path_resistance::report [path_resistance::read [file join $cases $file]] \
        [path_resistance::read [file join $cases $schematicFile]] \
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
        format %.6g [structure::value $text]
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
    set netlist [structure::parse [join $lines \n] long.spice "path resistance"]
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

test path_resistance-2.3 {a finger with its bulk on another port is a transistor of its own} -body {
    set netlist [path_resistance::read [file join $cases bulk_apart.spice]]
    lmap transistor [path_resistance::transistors $netlist] {
        dict with transistor {
            list $model $gate $bulk $fingers $devices
        }
    }
} -result {{sg13_hv_nmos G W 1 X3} {sg13_hv_pmos G A 1 X1} {sg13_hv_pmos G W 1 X0} {sg13_hv_pmos H W 1 X2}}

test path_resistance-2.4 {two transistors that differ only in bulk are not taken for one} -body {
    set netlist [path_resistance::read [file join $cases bulk_apart.spice]]
    path_resistance::find_transistor $netlist [path_resistance::transistors $netlist] sg13_hv_pmos G A B
} -returnCodes error -match glob -result {*bulk_apart.spice: 2 transistors are the sg13_hv_pmos transistor with gate G between A and B: *X1, and *X0}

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
        if {![regexp -line "^$role +\\S+ +(?:drain|source) +$net +(\\d+) +(\\S+)$" $text -> fingers ohms]} {
            lappend result "$role $net missing"
            continue
        }
        lappend result [list $role $net $fingers [near $ohms $expected]]
    }
    set result
} -result {{MP1 RFP 2 ok} {MP1 VOUT 2 ok} {MN2 VSS 3 ok} {MN2 RFN 3 ok} {MP2 RFN 2 ok} {MP2 VOUT 2 ok} {MN1 VSS 3 ok} {MN1 RFP 3 ok}}

test path_resistance-3.3 {a path 1 mohm under the limit passes} -body {
    run -limit 2 -schematic $schematic [file join $cases bridge_pass.spice]
} -result {0 {worse path: RFP high, 1.999000 ohm against a limit of 2 ohm: PASS}}

# Rn1 from 0.2 to 0.202 puts 2 mohm on both paths through RFN
test path_resistance-3.4 {a path 1 mohm past the limit fails} -body {
    run -limit 2 -schematic $schematic [file join $cases bridge_fail.spice]
} -result {1 {worse path: RFP high, 2.001000 ohm against a limit of 2 ohm: FAIL}}

test path_resistance-3.5 {the worse path is picked when it is the RFN-high one} -body {
    set report [bridge bridge_rfn_worse.spice 2.0]
    list [path_sums $report] [run -limit 2 -schematic $schematic [file join $cases bridge_rfn_worse.spice]]
} -result {{{{RFP high} 1.560000} {{RFN high} 1.999000}} {0 {worse path: RFN high, 1.999000 ohm against a limit of 2 ohm: PASS}}}

test path_resistance-3.6 {the worse path fails in either half cycle} -body {
    list [run -limit 1.9 -schematic $schematic [file join $cases bridge_pass.spice]] \
        [run -limit 1.9 -schematic $schematic [file join $cases bridge_rfn_worse.spice]]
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

# gate and bulk of bridge_gates.spice, every other node on the net a dead end
# MP1 gate 1 || 3 = 3/4, bulk 0.05 + 3 || 3 = 1.55
# MP2 gate 1 || 1 = 0.5, bulk 0.05 + 2 || (0.1 + 2) = 0.05 + 4.2/4.1
# MN1 gate 2/3, bulk 3 || 3 || 3 = 1
# MN2 gate 1 || 2 || (0.1 + 2) = 2.1/4.15, bulk 3 || 3 || (0.1 + 3) = 9.3/9.2
test path_resistance-3.9 {the gate and bulk rows against hand figures} -body {
    set text [dict get [bridge bridge_gates.spice 2.0] text]
    set result {}
    foreach {role terminal net expected} [list \
            MP1 gate VOUT 0.75 MP1 bulk VOUT 1.55 \
            MP2 gate VOUT 0.5 MP2 bulk VOUT [expr {0.05 + 4.2 / 4.1}] \
            MN1 gate RFN [expr {2.0 / 3}] MN1 bulk VSS 1.0 \
            MN2 gate RFP [expr {2.1 / 4.15}] MN2 bulk VSS [expr {9.3 / 9.2}]] {
        if {![regexp -line "^$role +\\S+ +$terminal +$net +(\\d+) +(\\S+)$" $text -> fingers ohms]} {
            lappend result "$role $terminal missing"
            continue
        }
        lappend result [list $role $terminal $fingers [near $ohms $expected]]
    }
    set result
} -result {{MP1 gate 2 ok} {MP1 bulk 2 ok} {MP2 gate 2 ok} {MP2 bulk 2 ok} {MN1 gate 3 ok} {MN1 bulk 3 ok} {MN2 gate 3 ok} {MN2 bulk 3 ok}}

test path_resistance-3.10 {the gate and bulk ties leave the paths of the small bridge as they were} -body {
    path_sums [bridge bridge_gates.spice 2.0]
} -result {{{RFP high} 1.999000} {{RFN high} 1.560000}}

test path_resistance-3.11 {four rows for each transistor and a line that keeps gate and bulk out of the budget} -body {
    set lines [split [dict get [bridge bridge_pass.spice 2.0] text] \n]
    list [lindex $lines 1] [llength [lsearch -all -regexp $lines {^M[PN][12] }]] [lindex $lines 18]
} -result {{role  model         terminal net      fingers resistance_ohm} 16 {gate and bulk rows are reported only, the limit holds the sum of the drain and source rows along each path}}

test path_resistance-3.12 {a path through a gate is refused} -body {
    path_resistance::report [path_resistance::read [file join $cases bridge_pass.spice]] \
        [path_resistance::read $schematic] $path_resistance::rectifier_transistors {"through a gate" {MP1 RFP MN1 RFN}} 2.0
} -returnCodes error -result {path resistance: path through a gate takes the MN1 at RFN, which is neither its drain nor its source}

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
    4.10 other_model.spice     {*other_model.spice:78: device X10 has model 'rsil', not sg13_hv_nmos, sg13_hv_pmos or rppd}
    4.11 negative.spice        {*negative.spice:51: resistor Rs2 has a negative value -0.2}
    4.12 ports_joined.spice    {*ports_joined.spice: ports VOUT and VSS are joined through resistors}
    4.14 r_nan.spice           {path resistance: *r_nan.spice:7: resistor R4: 'nan' is not a number}
    4.15 r_inf.spice           {path resistance: *r_inf.spice:7: resistor R4: 'inf' is not a number}
    4.16 r_huge.spice          {path resistance: *r_huge.spice:7: resistor R4: '1e400' is not a finite number}
} {
    test path_resistance-$number "refuses $file" -body {
        path_resistance::read [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

test path_resistance-4.13 {refuses a folder as the netlist} -body {
    path_resistance::read $cases
} -returnCodes error -match glob -result {*cannot read*path_resistance}

foreach {number file pattern} {
    5.1 no_transistor.spice  {*no_transistor.spice: no sg13_hv_nmos transistor with gate RFP and bulk VSS between RFN and VSS, the MN2 of the bridge}
    5.2 unreached.spice      {*unreached.spice:21: the drain of X9 reaches no port, only net island}
    5.3 zero.spice           {*zero.spice:36: resistor Rv2 on net VOUT is zero*}
    5.4 port_missing.spice   {*port_missing.spice: port VSS is not on the .subckt line of rectifier}
    5.5 port_unused.spice    {*port_unused.spice: port VSS of rectifier reaches no resistor or device}
    5.9 gate_floating.spice  {path resistance: *gate_floating.spice:3: the gate of X0 reaches no port, only net x0g}
    5.10 bulk_floating.spice {path resistance: *bulk_floating.spice:17: the bulk of X7 reaches no port, only net x7b}
    5.11 stray_gate.spice    {path resistance: *stray_gate.spice:15: no role of the bridge takes the sg13_hv_nmos l=0.45u between RFP and VSS, gate VOUT, bulk VSS, 1 finger, device X6}
} {
    test path_resistance-$number "refuses $file" -body {
        bridge $file 2.0
    } -returnCodes error -match glob -result $pattern
}

test path_resistance-5.6 {the command exits 1 on an error} -body {
    run -limit 2 -schematic $schematic [file join $cases zero.spice]
} -match glob -result {1 {*zero.spice:36: resistor Rv2 on net VOUT is zero*}}

test path_resistance-5.7 {the command refuses a limit that is not a positive number} -body {
    list [run -limit zero -schematic $schematic [file join $cases bridge_pass.spice]] [run -limit 0 -schematic $schematic [file join $cases bridge_pass.spice]]
} -result {{1 {path resistance: the limit 'zero' is not a positive number of ohms}} {1 {path resistance: the limit '0' is not a positive number of ohms}}}

test path_resistance-5.8 {the command refuses a missing netlist argument} -body {
    run -limit 2 -schematic $schematic
} -result {1 {usage: tclsh checks/path_resistance.tcl -limit OHMS -schematic SCHEMATIC.spice NETLIST}}

test path_resistance-5.17 {the command refuses a limit that is not finite} -body {
    list [run -limit nan -schematic $schematic [file join $cases bridge_pass.spice]] \
        [run -limit inf -schematic $schematic [file join $cases bridge_pass.spice]]
} -result {{1 {path resistance: the limit 'nan' is not a positive number of ohms}} {1 {path resistance: the limit 'inf' is not a positive number of ohms}}}

test path_resistance-5.18 {the command refuses a run without a schematic} -body {
    list [run -limit 2 [file join $cases bridge_pass.spice]] \
        [run -limit 2 -limit 2 [file join $cases bridge_pass.spice]]
} -result {{1 {usage: tclsh checks/path_resistance.tcl -limit OHMS -schematic SCHEMATIC.spice NETLIST}} {1 {usage: tclsh checks/path_resistance.tcl -limit OHMS -schematic SCHEMATIC.spice NETLIST}}}

test path_resistance-5.19 {the command refuses a schematic that is not there} -body {
    run -limit 2 -schematic [file join $cases missing_schematic.spice] [file join $cases bridge_pass.spice]
} -match glob -result {1 {path resistance: *missing_schematic.spice: no such file}}

# the schematic holds the bridge, its fingers and its widths
foreach {number file pattern} {
    6.1 schematic_short.spice    {path resistance: *schematic_short.spice: no device XMN2, the MN2 of the bridge}
    6.2 schematic_rewired.spice  {path resistance: *schematic_rewired.spice:3: XMP1 is sg13_hv_pmos between RFN and VOUT, gate VOUT, bulk VOUT, where the MP1 of the bridge is sg13_hv_pmos between RFP and VOUT, gate VOUT, bulk VOUT}
    6.3 schematic_extra.spice    {path resistance: *schematic_extra.spice:7: device XMN3 is no transistor of the bridge, which holds MP1, MP2, MN1, MN2}
    6.4 schematic_fingers.spice  {path resistance: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 2 fingers in *bridge_pass.spice against 3 fingers in *schematic_fingers.spice
path resistance: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 20 um in *bridge_pass.spice against 30 um in *schematic_fingers.spice}
    6.5 schematic_width.spice    {path resistance: sg13_hv_nmos l=0.45u between RFP and VSS, gate RFN, bulk VSS: 30 um in *bridge_pass.spice against 31.5 um in *schematic_width.spice}
} {
    test path_resistance-$number "refuses the small bridge against $file" -body {
        bridge bridge_pass.spice 2.0 $file
    } -returnCodes error -match glob -result $pattern
}

test path_resistance-6.6 {the small bridge matches its schematic} -body {
    dict get [bridge bridge_pass.spice 2.0] verdict
} -result PASS

# Magic's full netlist of the test bridge and its schematic, built by make
proc build_rectifier {} {
    global root cell full built
    if {![info exists ::made]} {
        exec make -C $root --no-print-directory build/bridge/full/$cell.spice build/bridge/$cell.spice 2>@1
        foreach path [list $full $built] {
            if {![file isfile $path]} {
                error "make left no $path"
            }
        }
        set ::made 1
    }
}

proc file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a built file in the work folder with each edit, a pattern and its replacement,
# made by regsub. An edit whose pattern matches nothing fails, so that no test runs on an
# unchanged copy.
proc plant {source name args} {
    global work
    build_rectifier
    set text [file_text $source]
    foreach {pattern replacement} $args {
        if {![regsub -all $pattern $text $replacement text]} {
            error "plant $name: '$pattern' is not in $source"
        }
    }
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc line_of {path first} {
    set number 0
    foreach line [split [file_text $path] \n] {
        incr number
        if {[lindex [split $line] 0] eq $first} {
            return $number
        }
    }
    error "$first is not in $path"
}

# The first finger of the model whose terminal node is tied by one resistor alone, as the
# resistor, the finger and the finger's line.
proc sole_resistor {model terminal} {
    global full
    build_rectifier
    set netlist [path_resistance::read $full]
    set ties {}
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b - - name
        dict lappend ties $a $name
        dict lappend ties $b $name
    }
    set index [lsearch {drain gate source bulk} $terminal]
    foreach device [dict get $netlist devices] {
        set node [lindex [dict get $device nodes] $index]
        if {[dict get $device model] eq $model && [dict exists $ties $node] && [llength [dict get $ties $node]] == 1} {
            return [list [dict get $ties $node] [dict get $device name] [dict get $device line]]
        }
    }
    error "no finger of $model in $full has its $terminal on one resistor"
}

proc full_report {netlist {schematicPath ""}} {
    global built
    if {$schematicPath eq ""} {
        set schematicPath $built
    }
    build_rectifier
    path_resistance::report [path_resistance::read $netlist] [path_resistance::read $schematicPath] \
        $path_resistance::rectifier_transistors $path_resistance::rectifier_paths 2.0
}

test path_resistance-7.1 {the intact netlist of the test bridge passes with its known paths} -body {
    build_rectifier
    set report [full_report $full]
    list [path_sums $report] [run -limit 2 -schematic $built $full]
} -result {{{{RFP high} 1.408162} {{RFN high} 1.475979}} {0 {worse path: RFN high, 1.475979 ohm against a limit of 2 ohm: PASS}}}

test path_resistance-7.2 {every terminal of the four transistors of the test bridge has a finite row} -body {
    set text [dict get [full_report $full] text]
    set result {}
    foreach role {MP1 MP2 MN1 MN2} fingers {100 100 25 25} {
        foreach terminal {drain source gate bulk} {
            if {![regexp -line "^$role +\\S+ +$terminal +\\S+ +$fingers +(\\S+)$" $text -> ohms]} {
                lappend result "$role $terminal missing"
            } elseif {!([number::finite $ohms] && $ohms > 0)} {
                lappend result "$role $terminal $ohms"
            }
        }
    }
    set result
} -result {}

test path_resistance-7.3 {a PMOS gate left floating by one deleted resistor fails, naming the gate} -body {
    lassign [sole_resistor sg13_hv_pmos gate] resistor device line
    set path [plant $full gate_open.spice "\n$resistor \[^\n\]*" ""]
    set result [run -limit 2 -schematic $built $path]
    string match "1 {path resistance: $path:$line: the gate of $device reaches no port, only net *}" $result
} -result 1

test path_resistance-7.4 {an NMOS gate left floating by one deleted resistor fails, naming the gate} -body {
    lassign [sole_resistor sg13_hv_nmos gate] resistor device line
    set path [plant $full nmos_gate_open.spice "\n$resistor \[^\n\]*" ""]
    list [catch {full_report $path} message] \
        [string match "path resistance: $path:$line: the gate of $device reaches no port, only net *" $message]
} -result {1 1}

test path_resistance-7.5 {the finger X0 deleted fails with 99 against 100 fingers} -body {
    set path [plant $full no_x0.spice {\nX0 [^\n]*} ""]
    run -limit 2 -schematic $built $path
} -match glob -result {1 {path resistance: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 990 um in */no_x0.spice against 1000 um in */rectifier_implant_6m78.spice}}

test path_resistance-7.6 {the finger X0 deleted names both finger counts} -body {
    set path [plant $full no_x0.spice {\nX0 [^\n]*} ""]
    full_report $path
} -returnCodes error -match glob -result {path resistance: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 99 fingers in */no_x0.spice against 100 fingers in */rectifier_implant_6m78.spice
path resistance: *990 um*1000 um*}

test path_resistance-7.7 {an extra finger fails with 101 against 100 fingers} -body {
    set path [plant $full extra.spice {\n(X0 ([^\n]*))} "\n\\1\nX250 \\2"]
    full_report $path
} -returnCodes error -match glob -result {path resistance: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 101 fingers in */extra.spice against 100 fingers in */rectifier_implant_6m78.spice
path resistance: *1010 um*1000 um*}

test path_resistance-7.8 {one finger 1 um narrower fails on the summed width} -body {
    set path [plant $full narrow.spice {\n(X0 [^\n]*) w=10u} "\n\\1 w=9u"]
    full_report $path
} -returnCodes error -match glob -result {path resistance: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 999 um in */narrow.spice against 1000 um in */rectifier_implant_6m78.spice}

# Wiring resistors that alone tie a finger terminal to its port in the current extraction: the
# RFN and RFP trunks of the NMOS switches, the channel node shared by X57 and X236, and the
# single gate ties of X1, X2 and X164.
foreach {number resistor pattern} {
    7.9  Rw10   {the gate of X1 reaches no port, only net *}
    7.10 Rw723  {the drain of X1 reaches no port, only net *}
    7.11 Rw547  {the drain of X57 reaches no port, only net *}
    7.12 Rw704  {the gate of X1 reaches no port, only net *}
    7.13 Rw6329 {the gate of X2 reaches no port, only net *}
    7.14 Rw1908 {the gate of X164 reaches no port, only net *}
} {
    test path_resistance-$number "deleting $resistor fails" -body {
        set path [plant $full without_$resistor.spice "\n$resistor \[^\n\]*" ""]
        run -limit 2 -schematic $built $path
    } -match glob -result "1 {path resistance: *without_$resistor.spice:*: $pattern}"
}

foreach {number value message} {
    7.15 nan   {'nan' is not a number}
    7.16 inf   {'inf' is not a number}
    7.17 -inf  {'-inf' is not a number}
    7.18 1e400 {'1e400' is not a finite number}
} {
    test path_resistance-$number "a resistor of $value fails with file and line" -body {
        set path [plant $full value_$number.spice {\n(Rw5 \S+ \S+) \S+} "\n\\1 $value"]
        set line [line_of $path Rw5]
        set result [run -limit 2 -schematic $built $path]
        expr {$result eq [list 1 "path resistance: $path:$line: resistor Rw5: $message"] ? "ok" : $result}
    } -result ok
}

test path_resistance-7.19 {a schematic that is not there fails} -body {
    build_rectifier
    run -limit 2 -schematic [file join $work no_schematic.spice] $full
} -match glob -result {1 {path resistance: */no_schematic.spice: no such file}}

test path_resistance-7.20 {a schematic cut off inside a device line fails with its line} -body {
    set path [plant $built cut.spice {XMN1 RFP RFN.*} "XMN1 RFP RFN"]
    run -limit 2 -schematic $path $full
} -match glob -result {1 {path resistance: */cut.spice:5: device XMN1 has model 'RFN', not sg13_hv_nmos, sg13_hv_pmos or rppd}}

test path_resistance-7.21 {a schematic cut off after a device line fails} -body {
    set path [plant $built cut_line.spice {(\nXMN1 [^\n]*\n).*} "\\1"]
    run -limit 2 -schematic $path $full
} -match glob -result {1 {path resistance: */cut_line.spice: subckt rectifier_implant_6m78 has no .ends}}

test path_resistance-7.22 {a garbled device line in the schematic fails with its line} -body {
    set path [plant $built garbled.spice {\nXMN2 [^\n]*} "\nXMN2 RFN RFP sg13_hv_nmos w=10u l=0.45u ng=1 m=25"]
    run -limit 2 -schematic $path $full
} -match glob -result {1 {path resistance: */garbled.spice:6: device XMN2 has 2 nodes, sg13_hv_nmos needs drain, gate, source and bulk}}

test path_resistance-7.23 {a schematic short of MN2 fails} -body {
    set path [plant $built short.spice {\nXMN2 [^\n]*} ""]
    run -limit 2 -schematic $path $full
} -match glob -result {1 {path resistance: */short.spice: no device XMN2, the MN2 of the bridge}}

test path_resistance-7.24 {a schematic of 99 fingers in MP2 fails against 100 in the layout} -body {
    set path [plant $built mp2_99.spice {\n(XMP2 [^\n]*) m=100} "\n\\1 m=99"]
    full_report $full $path
} -returnCodes error -match glob -result {path resistance: sg13_hv_pmos l=0.4u between RFN and VOUT, gate VOUT, bulk VOUT: 100 fingers in *build/bridge/full/rectifier_implant_6m78.spice against 99 fingers in */mp2_99.spice
path resistance: *1000 um*990 um*}

file delete -force $work

cleanupTests
