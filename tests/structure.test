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
} -returnCodes error -match glob -result {*other_model.spice:6: device XMN2 has model 'sg13_lv_nmos', not sg13_hv_nmos or sg13_hv_pmos}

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

cleanupTests
