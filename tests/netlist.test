package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine netlist.tcl]
set cases [file join $root tests cases sizes]
set work [file join $root build tests netlist]
file delete -force $work

# device lines of a written netlist as instance, nodes, model and parameters
proc devices {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[string match {X*} $line]} {
            set fields [split $line]
            set parameters {}
            foreach field [lrange $fields 6 end] {
                lassign [split $field =] key value
                dict set parameters $key $value
            }
            dict set result [lindex $fields 0] [list [lrange $fields 1 4] [lindex $fields 5] $parameters]
        }
    }
    return $result
}

test netlist-1.1 {the writer gives one subcircuit with the four ports in order} -body {
    set out [netlist::write [file join $cases good.tcl] [file join $work good.spice]]
    set channel [open $out]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^\.subckt } $text] [regexp -line {^\.subckt (\S+) (.*)$} $text -> cell ports] \
        $cell $ports [regexp -line {^\.ends rectifier_case$} $text]
} -result {1 1 rectifier_case {RFP RFN VOUT VSS} 1}

test netlist-1.2 {four kit devices with the table's counts, widths and lengths} -body {
    set found [devices [file join $work good.spice]]
    lmap {instance entry} $found {
        lassign $entry nodes model parameters
        list $instance $model [dict get $parameters w] [dict get $parameters l] [dict get $parameters m]
    }
} -result {{XMP1 sg13_hv_pmos 10u 0.5u 60} {XMP2 sg13_hv_pmos 10u 0.5u 60} {XMN1 sg13_hv_nmos 5u 0.45u 30} {XMN2 sg13_hv_nmos 5u 0.45u 30}}

test netlist-1.3 {PMOS gate, drain and well at VOUT, NMOS gates cross-coupled} -body {
    dict map {instance entry} [devices [file join $work good.spice]] {
        lindex $entry 0
    }
} -result {XMP1 {VOUT VOUT RFP VOUT} XMP2 {VOUT VOUT RFN VOUT} XMN1 {RFP RFN VSS VSS} XMN2 {RFN RFP VSS VSS}}

test netlist-1.4 {the first bridge's size table writes a netlist of its own cell} -body {
    set table [sizes::load [file join $root tests cases sizes bridge_100_25.tcl]]
    set text [netlist::text $table tests/cases/sizes/bridge_100_25.tcl]
    list [dict get $table cell] [regexp -all -line {^X} $text]
} -result {rectifier_implant_6m78 4}

# each broken table must be refused with the field named
foreach {number file pattern} {
    2.1  missing_fingers.tcl     {*transistor nmos_switch: field fingers is missing*}
    2.2  bad_fingers.tcl         {*field fingers: expected a positive whole number, got 'thirty'*}
    2.3  fraction_fingers.tcl    {*field fingers: expected a positive whole number, got '30.5'*}
    2.4  zero_rows.tcl           {*field rows: expected a positive whole number, got '0'*}
    2.5  uneven_rows.tcl         {*field rows: 30 fingers do not split into 4 equal rows*}
    2.6  negative_stripe.tcl     {*field stripe: expected a positive number, got '-2.2'*}
    2.7  one_stripe.tcl          {*field stripes: a row needs a stripe for each*}
    2.8  wrong_model.tcl         {*transistor pmos_diode: field model: 'sg13_hv_nmos' is not sg13_hv_pmos*}
    2.9  unknown_field.tcl       {*field colour is not a field of a transistor*}
    2.10 no_cell.tcl             {*field cell is missing*}
    2.11 bad_cell.tcl            {*field cell: 'rectifier case' is not a cell name*}
    2.12 no_switch.tcl           {*transistor nmos_switch is missing*}
    2.13 unknown_transistor.tcl  {*transistor nmos_stack is not one of*}
    2.14 no_gate_strap.tcl       {*strap gate is missing*}
    2.15 twice.tcl               {*strap gate is given twice*}
    2.16 unbalanced.tcl          {*size table:*unbalanced.tcl*}
    2.17 command.tcl             {*invalid command name "exec"*}
    2.18 empty.tcl               {*field cell is missing*}
    2.19 missing.tcl             {*cannot read*missing.tcl*}
} {
    test netlist-$number "refuses $file and writes nothing" -body {
        set out [file join $work [file rootname $file].spice]
        set status [catch {netlist::write [file join $cases $file] $out} message]
        list $status [file exists $out] $message
    } -match glob -result [list 1 0 $pattern]
}

cleanupTests
