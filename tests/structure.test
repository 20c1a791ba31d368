package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine structure.tcl]
set cases [file join $root tests cases structure]

proc case {name} {
    global cases
    return [structure::read [file join $cases $name.spice] structure]
}

# fingers and summed width of each array, in a fixed order
proc summary {netlist} {
    set lines {}
    dict for {key array} [structure::arrays $netlist] {
        lappend lines [list $key [dict get $array fingers] [dict get $array w_um]]
    }
    return [lsort $lines]
}

test structure-1.1 {the schematic gives m times ng fingers and m times w of width} -body {
    summary [case bridge]
} -result [lsort {
    {{sg13_hv_pmos 0.4 {RFP VOUT} VOUT VOUT} 4 40.0}
    {{sg13_hv_pmos 0.4 {RFN VOUT} VOUT VOUT} 4 40.0}
    {{sg13_hv_nmos 0.45 {RFP VSS} RFN VSS} 2 20.0}
    {{sg13_hv_nmos 0.45 {RFN VSS} RFP VSS} 2 20.0}
}]

test structure-1.2 {grouped devices behind resistors, with drain and source swapped, match the schematic} -body {
    structure::compare [case bridge] [case grouped]
} -result {}

test structure-1.3 {a finger short in the second netlist is named with both counts} -body {
    structure::compare [case bridge] [case short_finger]
} -match glob -result {{*sg13_hv_pmos l=0.4u between RFN and VOUT, gate VOUT, bulk VOUT: 3 fingers in *short_finger.spice against 4 fingers in *bridge.spice} {*30 um in *short_finger.spice against 40 um in *bridge.spice}}

test structure-1.4 {a finger short in the first netlist is named the other way round} -body {
    structure::compare [case short_finger] [case bridge]
} -match glob -result {{*: 4 fingers in *bridge.spice against 3 fingers in *short_finger.spice} {*: 40 um in *bridge.spice against 30 um in *short_finger.spice}}

test structure-1.5 {a gate on another port leaves one array missing and one without counterpart} -body {
    structure::compare [case bridge] [case gate_moved]
} -match glob -result {{no sg13_hv_nmos l=0.45u between RFN and VSS, gate RFP, bulk VSS in *gate_moved.spice, *bridge.spice has 2 fingers} {sg13_hv_nmos l=0.45u between RFN and VSS, gate RFN, bulk VSS with 2 fingers in *gate_moved.spice has no counterpart in *bridge.spice}}

test structure-1.6 {a port more is named} -body {
    lindex [structure::compare [case bridge] [case extra_port]] 0
} -match glob -result {ports RFN, RFP, VDD, VOUT, VSS in *extra_port.spice against RFN, RFP, VOUT, VSS in *bridge.spice}

test structure-2.1 {a terminal that reaches no port fails with its line} -body {
    structure::arrays [case floating_gate]
} -returnCodes error -match glob -result {structure: *floating_gate.spice:5: the gate of Xa3 reaches no port, only net vout_a3}

test structure-2.2 {ports joined through resistors fail} -body {
    case ports_joined
} -returnCodes error -match glob -result {*ports_joined.spice: ports * and * are joined through resistors}

test structure-3.1 {a missing file fails} -body {
    case missing
} -returnCodes error -match glob -result {structure: *missing.spice: no such file}

test structure-3.2 {a netlist without .ends fails} -body {
    case no_ends
} -returnCodes error -match glob -result {*no_ends.spice: subckt bridge has no .ends}

test structure-3.3 {a netlist cut off after its first device fails} -body {
    case truncated
} -returnCodes error -match glob -result {*truncated.spice: subckt bridge has no .ends}

test structure-3.4 {a nan resistor fails with file and line} -body {
    case nan_resistor
} -returnCodes error -match glob -result {*nan_resistor.spice:9: resistor R2: 'nan' is not a number}

test structure-3.5 {an infinite capacitor fails with file and line} -body {
    case inf_capacitor
} -returnCodes error -match glob -result {*inf_capacitor.spice:13: capacitor C1: 'inf' is not a number}

test structure-3.6 {a value that overflows to infinity fails} -body {
    structure::value 1e400
} -returnCodes error -result {'1e400' is not a finite number}

test structure-3.7 {a fractional m fails} -body {
    case fraction_m
} -returnCodes error -match glob -result {*fraction_m.spice:5: device XMN1: m=1.5 is not a whole count}

test structure-3.8 {a device without a width fails} -body {
    case no_width
} -returnCodes error -match glob -result {*no_width.spice:6: device XMN2 has no positive w}

test structure-3.9 {a model other than the hv devices fails} -body {
    case other_model
} -returnCodes error -match glob -result {*other_model.spice:6: device XMN2 has model 'sg13_lv_nmos', not sg13_hv_nmos, sg13_hv_pmos or rppd}

test structure-3.10 {an element named twice fails} -body {
    case named_twice
} -returnCodes error -match glob -result {*named_twice.spice:6: element XMN1 is named twice}

test structure-3.11 {a device with three nodes fails} -body {
    case three_nodes
} -returnCodes error -match glob -result {*three_nodes.spice:6: device XMN2 has 3 nodes, sg13_hv_nmos needs drain, gate, source and bulk}

test structure-3.12 {an element the reader does not know fails} -body {
    case inductor
} -returnCodes error -match glob -result {*inductor.spice:4: unknown element letter 'L' in 'L1 RFP VOUT 1n'}

test structure-3.13 {a netlist without a transistor fails} -body {
    structure::parse ".subckt empty A B\nR1 A B 1\n.ends empty\n" empty.spice
} -returnCodes error -result {structure: empty.spice: subckt empty holds no transistor}

test structure-4.1 {scale suffixes against a hand reading} -body {
    lmap text {10u 0.45u 2.5k 1meg 10f 3} {format %.6g [structure::value $text]}
} -result {1e-05 4.5e-07 2500 1e+06 1e-14 3}

test structure-4.2 {an inline comment after a value is left out, as ext2spice writes it} -body {
    set netlist [structure::parse ".subckt one A B\nX1 A B A B sg13_hv_nmos w=10u l=0.45u\nC1 A B 15.1696f \$ **FLOATING\nR1 A n1 2 ; wire\n.ends one\n" one.spice]
    lmap element [concat [dict get $netlist capacitors] [dict get $netlist resistors]] {format %.6g [lindex $element 2]}
} -result {1.51696e-14 2}

# the limiters
proc edited {name pattern replacement} {
    global cases
    set channel [open [file join $cases $name.spice]]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "no '$pattern' in $name.spice"
    }
    structure::parse $text $name.edited.spice
}

proc chain_summary {netlist} {
    set lines {}
    dict for {key chain} [structure::resistors $netlist] {
        lappend lines [list $key [dict get $chain chains] [dict get $chain w_um]]
    }
    return $lines
}

test structure-5.1 {the limiter's transistors are arrays on its own nets} -body {
    lrange [summary [case limiter]] 0 3
} -result {{{sg13_hv_nmos 0.45 {RFN VSS} RFP VSS} 2 20.0} {{sg13_hv_nmos 0.45 {RFP VSS} RFN VSS} 2 20.0} {{sg13_hv_nmos 1 {VSS ldc_shunt} ldc_gate VSS} 1 4.0} {{sg13_hv_nmos 4 {VSS ldc_gate} ldc_gate VSS} 1 0.5}}

test structure-5.2 {three segments form one chain from VOUT to the shunt net} -body {
    chain_summary [case limiter]
} -result {{{rppd 25 0 {VOUT ldc_shunt} VSS} 3 1.5}}

test structure-5.3 {the limiter as an extraction names it matches the schematic, in either order} -body {
    list [structure::compare [case limiter] [case limiter_extracted]] [structure::compare [case limiter_extracted] [case limiter]]
} -result {{} {}}

test structure-5.4 {the sense NMOS missing from either netlist is named} -body {
    set short [edited limiter_extracted {^X12 .*$} ""]
    list [structure::compare [case limiter] $short] [structure::compare $short [case limiter]]
} -match glob -result {{{no sg13_hv_nmos l=1u between LDC_SHUNT and VSS, gate LDC_GATE, bulk VSS in limiter_extracted.edited.spice, *limiter.spice has 1 fingers}} {{sg13_hv_nmos l=1u between LDC_SHUNT and VSS, gate LDC_GATE, bulk VSS with 1 fingers in *limiter.spice has no counterpart in limiter_extracted.edited.spice}}}

test structure-5.5 {the middle segment missing from the extraction leaves its neighbours on unnamed nets} -body {
    structure::compare [case limiter] [edited limiter_extracted {^X14 .*$} ""]
} -returnCodes error -result {structure: limiter_extracted.edited.spice:11: the end of X13 reaches no port, only net a_8950_n2586}

test structure-5.6 {a segment missing from the schematic breaks its chain in two} -body {
    structure::compare [edited limiter {^XLDC_R2 .*$} ""] [case limiter_extracted]
} -match glob -result {{no rppd l=25u b=0 between LDC_R1 and VOUT, body VSS in */tests/cases/structure/limiter_extracted.spice, limiter.edited.spice has 1 segment} {no rppd l=25u b=0 between LDC_R2 and LDC_SHUNT, body VSS in */tests/cases/structure/limiter_extracted.spice, limiter.edited.spice has 1 segment} {rppd l=25u b=0 between LDC_SHUNT and VOUT, body VSS with 3 segments in */tests/cases/structure/limiter_extracted.spice has no counterpart in limiter.edited.spice}}

test structure-5.7 {a wider segment fails on the summed width and a longer one on its length} -body {
    list [structure::compare [case limiter] [edited limiter_extracted {^(X14 .*) w=0.5u} {\1 w=0.6u}]] \
        [structure::compare [case limiter] [edited limiter_extracted {^(X14 .*) l=25u} {\1 l=26u}]]
} -match glob -result {{{rppd l=25u b=0 between LDC_SHUNT and VOUT, body VSS: 1.6 um in limiter_extracted.edited.spice against 1.5 um in *limiter.spice}} {{rppd l=25u b=0 between LDC_SHUNT and VOUT, body VSS: 2 segments in * against 3 segments in *} {rppd l=26u b=0 between LDC_SHUNT and VOUT, body VSS with 1 segment in * has no counterpart in *}}}

proc pair {body} {
    structure::parse ".subckt pair A B VSS\nX1 A B VSS VSS sg13_hv_nmos w=1u l=1u\n$body\n.ends pair\n" pair.spice
}

test structure-5.8 {two segments side by side are no chain of two} -body {
    structure::compare [pair "XR1 A ldc_r1 VSS rppd w=0.5u l=25u\nXR2 ldc_r1 B VSS rppd w=0.5u l=25u"] \
        [pair "XR1 A B VSS rppd w=0.5u l=25u\nXR2 A B VSS rppd w=0.5u l=25u"]
} -result {{rppd l=25u b=0 between A and B, body VSS: chains of 1 and 1 segments in pair.spice against 2 segments in pair.spice}}

test structure-5.9 {a segment of two nodes and a b of no whole count fail with their line} -body {
    list [catch {pair "XR1 A B rppd w=0.5u l=25u"} first] $first [catch {pair "XR1 A B VSS rppd w=0.5u l=25u b=0.5"} second] $second
} -result {1 {structure: pair.spice:3: device XR1 has 2 nodes, rppd needs two ends and a body} 1 {structure: pair.spice:3: device XR1: b=0.5 is not a whole count}}

test structure-5.10 {the nets between segments are named along the chain, whichever way it is written} -body {
    list [lsort -stride 2 [structure::chain_nets [pair "XR1 A n1 VSS rppd w=0.5u l=25u\nXR2 n1 n2 VSS rppd w=0.5u l=25u\nXR3 n2 B VSS rppd w=0.5u l=25u"]]] \
        [lsort -stride 2 [structure::chain_nets [pair "XR3 B n2 VSS rppd w=0.5u l=25u\nXR2 n2 n1 VSS rppd w=0.5u l=25u\nXR1 n1 A VSS rppd w=0.5u l=25u"]]]
} -result {{n1 A/B:1 n2 A/B:2} {n1 A/B:1 n2 A/B:2}}

test structure-5.11 {the pieces of a labelled net take its name, a piece of a port's net not joined to it keeps its own} -body {
    set netlist [structure::parse ".subckt one VOUT VSS\nX1 VOUT.t3 ldc_gate__label5xt2 VSS VSS sg13_hv_nmos w=1u l=1u\nR1 ldc_gate__label5xt2 ldc_gate.t1 1\n.ends one\n" one.spice]
    list [dict get $netlist net vout.t3] [dict get $netlist net ldc_gate.t1]
} -result {VOUT.t3 ldc_gate}

test structure-5.12 {a transistor terminal on an unlabelled net still fails} -body {
    structure::arrays [pair "X2 A a_1_2# VSS VSS sg13_hv_nmos w=1u l=1u"]
} -returnCodes error -result {structure: pair.spice:3: the gate of X2 reaches no port, only net a_1_2#}

cleanupTests
