package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine writers.tcl]
source [file join $root checks predict.tcl]
source [file join $root tests command.tcl]
set cases [file join $root tests cases limiter_engine]
set work [file join $root build tests limiter]
file delete -force $work
file mkdir $work
sizing::spec_limits implant-6m78

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

set typical {tt 27 typ}
set one {stack 1 segments 8 shunt 40}
set two {stack 2 segments 4 shunt 20}
set implantBridge {pmos_fingers 500 nmos_fingers 75 path_ohm 1.91}

# device tables against a direct operating point
set corners {tt {tt 27} ss_cold {ss -40} ff_hot {ff 85}}
set points {
    stack_a  {limiter_stack  {vsd 1.0}}
    stack_b  {limiter_stack  {vsd 1.8025}}
    mirror_a {limiter_mirror {vgs 0.7}}
    mirror_b {limiter_mirror {vgs 1.2025}}
    sense_a  {limiter_sense  {vgs 0.65}}
    sense_b  {limiter_sense  {vgs 0.9025}}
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
    test limiter-1.$number "the limiter's tables within 1 % of an operating point of its devices at $corner" -body {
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

test limiter-1.4 {the limiter's tables take their widths and lengths from the leaves} -body {
    lmap device {limiter_stack limiter_mirror limiter_sense} {
        dict values [tables::size $device]
    }
} -result {{sg13_hv_pmos 0.5 10.0} {sg13_hv_nmos 0.5 4.0} {sg13_hv_nmos 4.0 1.0}}

test limiter-1.5 {the drop of each limiter device gives back its current} -body {
    lmap device {limiter_stack limiter_mirror limiter_sense} {
        set drop [tables::drop $device ss -40 1e-7]
        set axis [lindex [dict get $tables::devices $device axes] 0]
        near [tables::current $device ss -40 [list $axis $drop]] 1e-7 1e-6
    }
} -result {1 1 1}

# by hand: 50 squares of 260, 234 and 286 ohm and two ends of 35e-6 / 0.5e-6 = 70 ohm
test limiter-2.1 {an rppd segment of 0.5 um by 25 um at each passive corner} -body {
    lmap passive {typ bcs wcs} {
        format %.1f [limiter::segment_ohm $passive]
    }
} -result {13140.0 11840.0 14440.0}

test limiter-2.2 {a passive corner that the kit does not have is refused} -body {
    limiter::segment_ohm hot
} -returnCodes error -result {corners: the kit ihp-sg13g2 has no res corner 'hot', its cornerRES.lib has no section res_hot}

# A kit of its own under a folder of the test, holding only the resistor files, for the passive
# figures that the limiter reads from the kit.
proc with_kit {name resistors corners script} {
    global work env
    set models [file join $work $name ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    foreach {file text} [list resistors_mod.lib $resistors cornerRES.lib $corners] {
        set channel [open [file join $models $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work $name]
    set limiter::endOhm ""
    set limiter::ohms {}
    set status [catch {uplevel 1 $script} result]
    set env(PDK_ROOT) $saved
    set limiter::endOhm ""
    set limiter::ohms {}
    return [list $status $result]
}

set goodCorners ".LIB res_typ\n  .param rsh_rppd  = 260.0\n.ENDL res_typ\n"
set goodResistors ".subckt rppd 1 2 bn\n.param w=0.5e-6 l=0.5e-6\n+rzspec=35e-6\n.ends rppd\n"

test limiter-2.3 {a kit of its own with the same figures gives the same segment} -body {
    with_kit good $goodResistors $goodCorners {format %.1f [limiter::segment_ohm typ]}
} -result {0 13140.0}

test limiter-2.4 {an rppd without rzspec, with rzspec nan and without its subcircuit is refused} -body {
    list [with_kit no_rzspec ".subckt rppd 1 2 bn\n.param w=0.5e-6\n.ends rppd\n" $goodCorners {limiter::end_ohm}] \
        [with_kit nan_rzspec ".subckt rppd 1 2 bn\n+rzspec=nan\n.ends rppd\n" $goodCorners {limiter::end_ohm}] \
        [with_kit no_rppd ".subckt rhigh 1 2 bn\n+rzspec=35e-6\n.ends rhigh\n" $goodCorners {limiter::end_ohm}]
} -match glob -result {{1 {limiter: the rppd subcircuit of */resistors_mod.lib gives no positive rzspec}} {1 {limiter: the rppd subcircuit of */resistors_mod.lib gives no positive rzspec}} {1 {limiter: */resistors_mod.lib has no subcircuit rppd}}}

test limiter-2.5 {a resistor corner without rsh_rppd and with a sheet resistance that is not a number is refused} -body {
    list [with_kit no_sheet $goodResistors ".LIB res_typ\n  .param rsh_rhigh = 1360\n.ENDL res_typ\n" {limiter::segment_ohm typ}] \
        [with_kit word_sheet $goodResistors ".LIB res_typ\n  .param rsh_rppd = high\n.ENDL res_typ\n" {limiter::segment_ohm typ}]
} -result {{1 {limiter: section res_typ of cornerRES.lib gives no rsh_rppd}} {1 {limiter: section res_typ of cornerRES.lib gives rsh_rppd 'high', not a positive number}}}

# The relation at one point: a stack current off the cached grid, the drops of the stack
# device and the mirror read by hand, the sense current at the mirror's gate and the shunt
# fingers at the drop across the pull-up.
proc hand_current {option current} {
    dict with option {}
    set drop [tables::drop limiter_stack tt 27 $current]
    set gate [tables::drop limiter_mirror tt 27 $current]
    set voltage [expr {$stack * $drop + $gate}]
    set resistance [expr {$segments * (260.0 * 25 / 0.5 + 2 * 70.0)}]
    set sense [expr {min([tables::current limiter_sense tt 27 [list vgs $gate]], $voltage / $resistance)}]
    set fingers [expr {$shunt * [tables::current pmos_stack tt 27 [list vsd [expr {$sense * $resistance}]]]}]
    return [list $voltage [expr {$current + $sense + $fingers}] $gate]
}

test limiter-3.1 {the current of one stack device, 8 segments and 40 fingers against a hand reading, the shunt on} -body {
    lassign [hand_current $one 3.3e-7] voltage total gate
    set figures [limiter::current $one $typical $voltage]
    list [format %.3f $voltage] [near [dict get $figures stack_a] 3.3e-7 1e-3] \
        [expr {abs([dict get $figures gate_v] - $gate) < 1e-4}] [near [dict get $figures total_a] $total 1e-3] \
        [expr {[dict get $figures shunt_a] > 100 * [dict get $figures sense_a]}]
} -result {2.129 1 1 1 1}

test limiter-3.2 {the current of two stack devices, 4 segments and 20 fingers against a hand reading, the shunt off} -body {
    lassign [hand_current $two 1.7e-7] voltage total gate
    set figures [limiter::current $two $typical $voltage]
    list [format %.3f $voltage] [near [dict get $figures stack_a] 1.7e-7 1e-3] [near [dict get $figures total_a] $total 1e-3] \
        [expr {[dict get $figures shunt_a] < 1e-3 * [dict get $figures sense_a]}]
} -result {2.986 1 1 1}

test limiter-3.3 {a voltage outside the stack curve and one that is not a number are refused} -body {
    lmap voltage {0.001 9.0 nan} {
        catch {limiter::current $one $typical $voltage} message
        set message
    }
} -match glob -result {{limiter: 0.001 V across 1 stack devices and the mirror is outside the tables at tt, 27 C, which hold * to * V} {limiter: 9.0 V across 1 stack devices and the mirror is outside the tables at tt, 27 C, which hold * to * V} {limiter: nan V across 1 stack devices and the mirror is outside the tables at tt, 27 C, which hold * to * V}}

# voltage at a current
test limiter-4.1 {the voltages at the knee and at iclamp, found in either order, are the same and carry their currents} -body {
    set first [list [limiter::voltage $one $typical 100e-6] [limiter::voltage $one $typical 2.8e-3]]
    set second [lreverse [list [limiter::voltage $one $typical 2.8e-3] [limiter::voltage $one $typical 100e-6]]]
    lassign $first knee clamp
    list [expr {$first eq $second}] [expr {$knee < $clamp}] \
        [near [limiter::total $one $typical $knee] 100e-6 1e-6] [near [limiter::total $one $typical $clamp] 2.8e-3 1e-6]
} -result {1 1 1 1}

test limiter-4.2 {a current beyond the top of the tables lies above them, and the voltage is refused} -body {
    set option {stack 3 segments 2 shunt 20}
    lassign [limiter::reach $option {ss -40 bcs} 2.8e-3] top kind
    list $kind [format %.1f $top] [catch {limiter::voltage $option {ss -40 bcs} 2.8e-3} message] $message
} -result {above 4.5 1 {limiter: 3 stack devices, 2 segments and 20 shunt fingers draws less than 0.0028 A at 4.5 V, the top of its tables at ss, -40 C, bcs}}

test limiter-4.3 {a negative current, none and one that is not a number are refused} -body {
    lmap current {-1e-6 0 nan} {
        catch {limiter::voltage $one $typical $current} message
        set message
    }
} -result {{limiter: the current must be a positive number, got '-1e-6'} {limiter: the current must be a positive number, got '0'} {limiter: the current must be a positive number, got 'nan'}}

# The forced input: the bridge PMOS and the RF limiter share 8.5 mA with VOUT held at 2.3 V.
test limiter-4.4 {the input under the forced current carries it between the PMOS array and the RF limiter} -body {
    set input [limiter::input $two $typical 2.3 500 8.5e-3]
    set shared [expr {500 * [tables::current pmos_diode tt 27 [list vsd [expr {$input - 2.3}]]] + [limiter::total $two $typical $input]}]
    list [expr {$input > 2.3 && $input < 3.3}] [near $shared 8.5e-3 1e-6]
} -result {1 1}

# The clamp bound at one peak current by hand: 5.0 V less 4 mA through 201.9 ohm, the PMOS drop
# of 8 uA a finger and the NMOS drop of 53.3 uA a finger at the output plus the PMOS drop.
test limiter-5.1 {the clamp bound against a hand reading at a peak of 4 mA} -body {
    set pmos [relations::pmos_drop ss -40 [expr {4e-3 / 500}]]
    set nmos 0.0
    for {set i 0} {$i < 10} {incr i} {
        set output [expr {5.0 - 4e-3 * 201.91 - $pmos - $nmos}]
        set nmos [relations::nmos_drop ss -40 [expr {$output + $pmos}] [expr {4e-3 / 75}]]
    }
    set output [expr {5.0 - 4e-3 * 201.91 - $pmos - $nmos}]
    set curve [limiter::stress_curve {source_resistance 200.0} $implantBridge ss -40]
    list [format %.3f $output] [expr {abs([limiter::bound $curve $output] - (3.3 - $pmos - $nmos)) < 1e-3}]
} -result {3.627 1}

test limiter-5.2 {a clamp above the stress curve is refused by the bound} -body {
    set curve [limiter::stress_curve {source_resistance 200.0} $implantBridge ss -40]
    limiter::bound $curve 4.9
} -returnCodes error -match glob -result {limiter: a clamp of 4.9 V lies outside the outputs of * to * V into which 5.0 V of amplitude drives the stress curve}

# least and greatest
test limiter-6.1 {the least and the greatest of unequal values, in both orders} -body {
    set items {{0.3 a} {-0.2 b} {0.1 c}}
    list [limiter::least $items] [limiter::least [lreverse $items]] \
        [limiter::greatest $items] [limiter::greatest [lreverse $items]]
} -result {{-0.2 b} {-0.2 b} {0.3 a} {0.3 a}}

test limiter-6.2 {the least margin of unequal margins, in both orders} -body {
    set margins {{0.21 leakage {ff 85 wcs} exact} {0.05 stress {ss -40 bcs} exact} {0.4 stress {tt 27 typ} exact}}
    list [limiter::least_margin $margins] [limiter::least_margin [lreverse $margins]]
} -result {{0.05 stress {ss -40 bcs} exact} {0.05 stress {ss -40 bcs} exact}}

test limiter-6.3 {a margin known only to lie below a figure makes the least a bound} -body {
    limiter::least_margin {{0.2 leakage {tt 27 typ} exact} {0.3 stress {ss 27 bcs} below}}
} -result {0.2 leakage {tt 27 typ} below}

test limiter-6.4 {a margin known only to lie above a figure under the least found cannot be told} -body {
    limiter::least_margin {{0.2 stress {tt 27 typ} exact} {0.1 leakage {ff 85 wcs} above}}
} -returnCodes error -result {limiter: the least margin cannot be told, the leakage margin at ff, 85 C, wcs lies beyond the tables, above 0.100 V, under the least found, 0.200 V}

test limiter-6.5 {an empty list of margins fails} -body {
    limiter::least {}
} -returnCodes error -result {limiter: no margin to take the least of}

# The search over stand-in margins: each option's margin is a sum of its counts, so that the
# greatest least margin falls on a known option.
proc stand_in {offset side option} {
    dict with option {}
    set margin [expr {$offset - 0.1 * abs($stack - 2) - 0.01 * abs($segments - 8) - 0.001 * abs($shunt - 40)}]
    set other [expr {$side eq "leakage" ? "stress" : "leakage"}]
    list [list $margin $side {ss -40 bcs} exact] [list [expr {$margin + 0.5}] $other {ff 85 wcs} exact]
}

test limiter-6.6 {the search takes the option of the greatest least margin} -body {
    set found [limiter::Search "DC limiter" probe [list stand_in 0.3 stress]]
    list [dict get $found option] [format %.3f [dict get $found margin]]
} -result {{stack 2 segments 8 shunt 40} 0.300}

test limiter-6.7 {a search without a window names the side, the pairing and the best margin} -body {
    lmap side {leakage stress} {
        catch {limiter::Search "DC limiter" probe [list stand_in -0.05 $side]} message
        set message
    }
} -result {{limiter: probe has no window for its DC limiter: none of 45 options fits, the best, 2 stack devices, 8 segments and 40 shunt fingers, fails on the leakage side at ss, -40 C, bcs, its least margin -0.050 V} {limiter: probe has no window for its DC limiter: none of 45 options fits, the best, 2 stack devices, 8 segments and 40 shunt fingers, fails on the stress side at ss, -40 C, bcs, its least margin -0.050 V}}

test limiter-6.9 {a least margin of nothing is a window, one of -1 mV is not} -body {
    list [format %.3f [dict get [limiter::Search "DC limiter" probe [list stand_in 0.0 stress]] margin]] \
        [catch {limiter::Search "DC limiter" probe [list stand_in -0.001 stress]} message] \
        [string match "*fails on the stress side at ss, -40 C, bcs, its least margin -0.001 V" $message]
} -result {0.000 1 1}

# An option beyond the tables whose least margin lies below a figure above the best cannot be
# passed over. Its stress margin is made a bound, so that its least margin, the leakage margin
# of 0.44 V, is known only to lie above the true one.
proc beyond {option} {
    set margins [stand_in 0.3 stress $option]
    if {[dict get $option stack] == 3 && [dict get $option segments] == 32} {
        lset margins 0 3 below
        lset margins 0 0 0.9
    }
    return $margins
}

test limiter-6.8 {an option whose margin lies below a figure above the best fails the search} -body {
    limiter::Search "DC limiter" probe beyond
} -returnCodes error -result {limiter: the DC limiter of probe cannot be chosen, 3 stack devices, 32 segments and 20 shunt fingers lies beyond the tables at ff, 85 C, wcs, with a leakage margin below 0.440 V, above the best, 0.300 V}

# configurations without a window
test limiter-7.1 {the numbers of tag-13m56 are refused on the stress side of the DC limiter} -body {
    set config [config::read [file join $cases tag_numbers]]
    limiter::choose $config {pmos_fingers 350 nmos_fingers 70 path_ohm 1.96} 2.8e-3
} -returnCodes error -match glob -result {limiter: tag_numbers has no window for its DC limiter: none of 45 options fits, the best, 2 stack devices, * fails on the stress side at ss, -40 C, bcs, its least margin -0.*}

test limiter-7.2 {a normal output too high for every DC limiter is refused on the leakage side} -body {
    set config [config::read [file join $cases low_carrier_high_amplitude]]
    limiter::choose $config $implantBridge 2.8e-3
} -returnCodes error -match glob -result {limiter: low_carrier_high_amplitude has no window for its DC limiter: none of 45 options fits, the best, 1 stack device, * fails on the leakage side at ff, 85 C, wcs, its least margin -0.*}

test limiter-7.3 {rectgen size of a configuration without a window fails and writes no files} -body {
    set out [file join $work refused]
    lassign [rectgen size [file join $cases tag_numbers] --out $out] status output
    list $status [string match "rectgen: limiter: tag_numbers has no window for its DC limiter:*stress side*" $output] [file exists $out]
} -result {1 1 0}

# iclamp
test limiter-8.1 {iclamp is read from the limits file} -body {
    limiter::iclamp [file join $root signoff implant-6m78.limits.toml]
} -result 2.8e-3

foreach {number caseFile pattern} {
    8.2 iclamp_differs.limits.toml {*iclamp is 2.9e-3 at ss_cold but 2.8e-3 at tt}
    8.3 iclamp_missing.limits.toml {*corner ss_cold has no parameter iclamp}
    8.4 iclamp_zero.limits.toml    {*corner tt gives iclamp 0, not a positive current}
    8.5 iclamp_garbled.limits.toml {*cannot read*2.8mA*}
    8.6 none.limits.toml           {limits: cannot read *none.limits.toml}
} {
    test limiter-$number "iclamp of $caseFile is refused" -body {
        limiter::iclamp [file join $cases $caseFile]
    } -returnCodes error -match glob -result $pattern
}

# size table
test limiter-9.1 {the limiter blocks as written read back} -body {
    set choice {dc {option {stack 1 segments 8 shunt 20}} rf {option {stack 2 segments 16 shunt 80}}}
    set path [file join $work blocks.tcl]
    set channel [open [file join $root tests cases sizes bridge_100_25.tcl]]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel "$text[limiter::blocks $choice]"
    close $channel
    dict map {name body} [dict get [sizes::load $path] limiter] {
        list {*}$body
    }
} -result {dc {high VOUT stack 1 segments 8 shunt 20} rfp {high RFP stack 2 segments 16 shunt 80} rfn {high RFN stack 2 segments 16 shunt 80}}

test limiter-9.2 {a block is written one field a line} -body {
    set text [limiter::blocks {dc {option {stack 1 segments 8 shunt 40}} rf {option {stack 2 segments 8 shunt 40}}}]
    string range $text 0 [string first "\n\n" $text 1]
} -result "
limiter dc {
    high      VOUT
    stack     1
    segments  8
    shunt     40
}
"

foreach {number caseFile pattern} {
    9.3  missing_segments.tcl  {*limiter dc: field segments is missing}
    9.4  garbled_shunt.tcl     {*limiter dc: field shunt: expected a positive whole number, got '4O'}
    9.5  zero_stack.tcl        {*limiter rfp: field stack: expected a positive whole number, got '0'}
    9.6  negative_segments.tcl {*limiter rfn: field segments: expected a positive whole number, got '-8'}
    9.7  fraction_shunt.tcl    {*limiter rfn: field shunt: expected a positive whole number, got '40.5'}
    9.8  wrong_high.tcl        {*limiter rfp: field high: 'RFN' is not RFP}
    9.9  unknown_field.tcl     {*limiter dc: field colour is not a field of a limiter}
    9.10 unknown_limiter.tcl   {*limiter rfx is not one of dc rfp rfn}
    9.11 twice.tcl             {*limiter rfp is given twice}
    9.12 no_rfn.tcl            {*limiter rfn is missing}
} {
    test limiter-$number "the size table $caseFile is refused naming the field" -body {
        sizes::load [file join $cases $caseFile]
    } -returnCodes error -match glob -result $pattern
}

# netlist
proc limiter_lines {text prefix} {
    lsearch -all -inline [split $text \n] "$prefix*"
}

test limiter-10.1 {the DC limiter of one stack device, 8 segments and 40 fingers} -body {
    set table [sizes::load [file join $cases limiters_1_2.tcl]]
    limiter_lines [netlist::text $table limiters_1_2.tcl] XLDC_
} -result {{XLDC_ST1 ldc_gate ldc_gate VOUT VOUT sg13_hv_pmos w=0.5u l=10u ng=1} {XLDC_MR ldc_gate ldc_gate VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1} {XLDC_SN ldc_shunt ldc_gate VSS VSS sg13_hv_nmos w=4u l=1u ng=1} {XLDC_R1 VOUT ldc_r1 VSS rppd w=0.5u l=25u b=0} {XLDC_R2 ldc_r1 ldc_r2 VSS rppd w=0.5u l=25u b=0} {XLDC_R3 ldc_r2 ldc_r3 VSS rppd w=0.5u l=25u b=0} {XLDC_R4 ldc_r3 ldc_r4 VSS rppd w=0.5u l=25u b=0} {XLDC_R5 ldc_r4 ldc_r5 VSS rppd w=0.5u l=25u b=0} {XLDC_R6 ldc_r5 ldc_r6 VSS rppd w=0.5u l=25u b=0} {XLDC_R7 ldc_r6 ldc_r7 VSS rppd w=0.5u l=25u b=0} {XLDC_R8 ldc_r7 ldc_shunt VSS rppd w=0.5u l=25u b=0} {XLDC_SH VSS ldc_shunt VOUT VOUT sg13_hv_pmos w=10u l=0.4u ng=1 m=40}}

test limiter-10.2 {the RF limiter on RFN of two stack devices, each in the well of its own source} -body {
    set table [sizes::load [file join $cases limiters_1_2.tcl]]
    lrange [limiter_lines [netlist::text $table limiters_1_2.tcl] XLRFN_] 0 4
} -result {{XLRFN_ST1 lrfn_stack1 lrfn_stack1 RFN RFN sg13_hv_pmos w=0.5u l=10u ng=1} {XLRFN_ST2 lrfn_gate lrfn_gate lrfn_stack1 lrfn_stack1 sg13_hv_pmos w=0.5u l=10u ng=1} {XLRFN_MR lrfn_gate lrfn_gate VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1} {XLRFN_SN lrfn_shunt lrfn_gate VSS VSS sg13_hv_nmos w=4u l=1u ng=1} {XLRFN_R1 RFN lrfn_r1 VSS rppd w=0.5u l=25u b=0}}

test limiter-10.3 {the three limiters sit inside the cell, and a bare bridge has none} -body {
    set text [netlist::text [sizes::load [file join $cases limiters_1_2.tcl]] limiters_1_2.tcl]
    set bare [netlist::text [sizes::load [file join $root tests cases sizes bridge_100_25.tcl]] bridge_100_25.tcl]
    set lines [split [string trim $text] \n]
    list [llength [lsearch -all $lines XL*]] [lindex $lines end] [llength [lsearch -all [split $bare \n] XL*]]
} -result {38 {.ends rectifier_implant_6m78} 0}

# the clamp and knee for the clamp bench
test limiter-11.1 {the predicted clamp and knee of a size table at tt and ss_cold} -body {
    set limits [file join $root signoff implant-6m78.limits.toml]
    set sizesPath [file join $cases limiters_1_2.tcl]
    lmap corner {tt ss_cold} {
        set figures [limiter::clamp_figures $sizesPath $corner $limits]
        set pairing [limiter::corner $corner]
        list $corner [expr {[dict get $figures vknee_v] < [dict get $figures vout_v]}] \
            [expr {[dict get $figures vout_v] == [limiter::voltage $one $pairing 2.8e-3]}]
    }
} -result {{tt 1 1} {ss_cold 1 1}}

test limiter-11.2 {the clamp of a bare bridge and at an unknown corner are refused} -body {
    set limits [file join $root signoff implant-6m78.limits.toml]
    list [catch {limiter::clamp_figures [file join $root tests cases sizes bridge_100_25.tcl] tt $limits} message] $message \
        [catch {limiter::clamp_figures [file join $cases limiters_1_2.tcl] ss_hot $limits} message] $message
} -match glob -result {1 {limiter: */bridge_100_25.tcl holds no limiter} 1 {limiter: unknown corner 'ss_hot', expected one of tt, ss_cold, ff_hot, ss_cold_bcs}}

test limiter-11.3 {ss_cold_bcs is ss at -40 C with bcs passives} -body {
    limiter::corner ss_cold_bcs
} -result {ss -40 bcs}

# predicted.csv and the leakage
test limiter-12.1 {predicted.csv with the clamp rows reads in the prediction check} -body {
    set operating [sizing::operating [config::read [file join $root configs implant-6m78]]]
    set limiters [dict get [sizes::load [file join $cases limiters_1_2.tcl]] limiter]
    set predictions [writers::predictions $operating {pmos_fingers 100 nmos_fingers 25 path_ohm 1.5} $limiters]
    set clamps [dict create tt {vout_v 2.3 vknee_v 2.0} ss_cold {vout_v 2.4 vknee_v 2.1} ff_hot {vout_v 2.2 vknee_v 1.9}]
    set path [file join $work predicted.csv]
    set channel [open $path w]
    puts -nonewline $channel [writers::predicted configs/implant-6m78 $predictions [relations::bounds 3.0 200.0 2e-3 2.0] $clamps]
    close $channel
    set read [predict::predicted $path]
    list [dict get $read ss_cold clamp.vout_v] [dict get $read ff_hot clamp.vknee_v] [llength [dict keys [dict get $read tt]]]
} -result {{2.4 V} {1.9 V} 6}

test limiter-12.2 {the limiters' leakage lowers the efficiency by its loss alone} -body {
    set operating [sizing::operating [config::read [file join $root configs implant-6m78]]]
    set limiters [dict get [sizes::load [file join $cases limiters_1_2.tcl]] limiter]
    set sizes {pmos_fingers 100 nmos_fingers 25 path_ohm 1.5}
    set bare [relations::bridge $operating $sizes ff_hot]
    set with [limiter::leakage $bare $limiters ff_hot]
    set dc [limiter::total [dict get $limiters dc] {ff 85 bcs} [dict get $bare vout_v]]
    list [expr {[dict get $with pce_pct] < [dict get $bare pce_pct]}] [near [dict get $with limiter_dc_a] $dc 1e-9] \
        [near [dict get $with loss_w] [expr {[dict get $bare loss_w] + [dict get $with limiter_loss_w]}] 1e-12] \
        [expr {[dict get $with vout_v] == [dict get $bare vout_v]}]
} -result {1 1 1 1}

# the engine's implant-6m78 against its own benches and configuration
set implant [file join $root build implant-6m78]
set implantLimits [file join $root signoff implant-6m78.limits.toml]

proc implant_file {name} {
    global implant
    set path [file join $implant $name]
    if {![file isfile $path]} {
        error "no $path, which make netlists writes"
    }
    return $path
}

test limiter-13.1 {the engine's clamp and knee of implant-6m78 within 50 mV of the clamp bench on its netlist at tt and ss_cold} -body {
    set sizesPath [implant_file sizes.tcl]
    set netlistPath [implant_file rectifier_implant_6m78.spice]
    set compared {}
    foreach corner {tt ss_cold} {
        set predicted [limiter::clamp_figures $sizesPath $corner $implantLimits]
        set params [limits::corner_params [limits::read $implantLimits] $corner $implantLimits]
        set run [spice::run [file join $root benches clamp.sp] $netlistPath $corner [file join $work clamp_$corner] \
            -params $params -require {vout_v vknee_v}]
        foreach figure {vout_v vknee_v} {
            set difference [expr {[dict get $predicted $figure] - [dict get $run $figure]}]
            lappend compared [list $corner $figure [expr {abs($difference) <= 0.05 ? "within" : [format %.4f $difference]}]]
        }
    }
    set compared
} -result {{tt vout_v within} {tt vknee_v within} {ss_cold vout_v within} {ss_cold vknee_v within}}

# The clamp bound is a number of the configuration, not read from the report, so it is held to the report.
test limiter-13.2 {clamp_bound of signoff/implant-6m78.toml is the engine's clamp bound at ss_cold} -body {
    set channel [open [implant_file report.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set bound ""
    foreach line $lines {
        if {[lindex $line 0] eq "ss_cold" && [llength $line] == 11} {
            set bound [lindex $line 4]
        }
    }
    if {![string is double -strict $bound]} {
        error "no ss_cold line of the limiters in [implant_file report.txt]"
    }
    set configuration [file join $root signoff implant-6m78.toml]
    set row [limits::row [limits::read $configuration] clamp_bound $configuration]
    expr {abs([dict get $row max] - $bound) <= 0.0005 ? "same" : "[dict get $row max] against $bound"}
} -result same

# With the inputs at VSS the bridge PMOS are off, and draw about 0.13 uA at ff_hot and 1.5 V.
test limiter-13.3 {the engine's DC limiter current of implant-6m78 within 10 % of an operating point, at 2.0 V at ss_cold and 1.5 V at ff_hot} -body {
    set table [sizes::load [implant_file sizes.tcl]]
    set netlistPath [implant_file rectifier_implant_6m78.spice]
    lmap {corner voltage} {ss_cold 2.0 ff_hot 1.5} {
        set predicted [limiter::total [dict get $table limiter dc] [limiter::corner $corner] $voltage]
        set run [spice::run [file join $cases leakage.sp] $netlistPath $corner [file join $work leakage_$corner] \
            -params [list vheld $voltage] -require {leakage_a}]
        set ratio [expr {$predicted / [dict get $run leakage_a]}]
        list $corner [expr {abs($ratio - 1) <= 0.1 ? "within" : [format %.3f $ratio]}]
    }
} -result {{ss_cold within} {ff_hot within}}

# The engine's stress at 5.0 V and no load: the output at which the DC limiter takes all that
# the bridge drives, plus the rating less the clamp bound there.
test limiter-13.4 {the engine's device stress of implant-6m78 at 5.0 V within 20 mV of the limit bench on its netlist at ss_cold, no load} -body {
    set table [sizes::load [implant_file sizes.tcl]]
    set config [config::read [file join $root configs implant-6m78]]
    set bridge [sizing::facts $table]
    lassign [limiter::operating [dict get $table limiter dc] [limiter::corner ss_cold] \
        [limiter::drive_curve $config $bridge ss -40]] limit kind
    set curve [limiter::stress_curve $config $bridge ss -40]
    set predicted [expr {$limit + 3.3 - [limiter::bound $curve $limit]}]
    set params [dict merge [limits::corner_params [limits::read $implantLimits] ss_cold $implantLimits] {vdd 5.0 iload 0}]
    set run [spice::run [file join $root benches limit.sp] [implant_file rectifier_implant_6m78.spice] ss_cold \
        [file join $work limit_ss_cold] -params $params -require {vstress_max_v vout_max_v}]
    set difference [expr {$predicted - [dict get $run vstress_max_v]}]
    list $kind [expr {abs($difference) <= 0.02 ? "within" : [format "%.4f against %.4f" $predicted [dict get $run vstress_max_v]]}]
} -result {exact within}

# drive curve and the output at 5.0 V
test limiter-14.1 {the drive curve gives back the load of the conduction relation at its output, and falls with it} -body {
    set config [config::read [file join $root configs implant-6m78]]
    set operating [dict merge [sizing::operating $config] {amplitude 5.0}]
    set curve [limiter::drive_curve $config $implantBridge ss -40]
    set outputs [dict get $curve outputs]
    set falling [expr {[lsort -real -decreasing $outputs] eq $outputs}]
    lmap load {3e-3 6e-3} {
        set output [dict get [relations::bridge_at [dict set operating load $load] $implantBridge ss -40] vout_v]
        list $falling [expr {abs([limiter::drive $curve $output] / $load - 1) < 0.01}]
    }
} -result {{1 1} {1 1}}

test limiter-14.2 {an output outside the drive curve and one that is not a number are refused} -body {
    set config [config::read [file join $root configs implant-6m78]]
    set curve [limiter::drive_curve $config $implantBridge ss -40]
    lmap output [list 4.9 -0.5 nan] {
        list [catch {limiter::drive $curve $output} message] [string match "limiter: an output of * V lies outside the drive curve*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

test limiter-14.3 {the output at 5.0 V carries what the bridge drives, above the clamp at iclamp} -body {
    set config [config::read [file join $root configs implant-6m78]]
    set curve [limiter::drive_curve $config $implantBridge ss -40]
    set pairing {ss -40 wcs}
    lassign [limiter::operating $one $pairing $curve] output kind
    list $kind [expr {abs([limiter::total $one $pairing $output] / [limiter::drive $curve $output] - 1) < 1e-3}] \
        [expr {$output > [limiter::voltage $one $pairing 2.8e-3]}]
} -result {exact 1 1}

test limiter-14.4 {a limiter that draws more at the foot of its tables than the bridge drives is refused} -body {
    set curve {outputs {3.0 2.5} loads {1e-18 2e-18}}
    limiter::operating $one {tt 27 typ} $curve
} -returnCodes error -match glob -result {limiter: 1 stack device, 8 segments and 40 shunt fingers takes all that the bridge drives at * V, the foot of the tables at tt, 27 C, typ}

cleanupTests
