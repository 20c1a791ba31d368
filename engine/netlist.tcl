namespace eval netlist {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $netlist::here sizes.tcl]
source [file join $netlist::here limiter.tcl]

# The four bridge transistors as instance, role, drain, gate, source and bulk. The PMOS
# drain, gate and well all sit at VOUT, and the NMOS gates are cross-coupled.
namespace eval netlist {
    variable bridge {
        MP1 pmos_diode  VOUT VOUT RFP VOUT
        MP2 pmos_diode  VOUT VOUT RFN VOUT
        MN1 nmos_switch RFP  RFN  VSS VSS
        MN2 nmos_switch RFN  RFP  VSS VSS
    }
    variable ports {RFP RFN VOUT VSS}
}

proc netlist::text {table source} {
    variable bridge
    variable ports
    set cell [dict get $table cell]
    set lines [list "* $cell, written by engine/netlist.tcl from $source" \
        ".subckt $cell [join $ports]"]
    foreach {instance role drain gate sourceNet bulk} $bridge {
        dict with table transistor $role {
            lappend lines [format "X%s %s %s %s %s %s w=%su l=%su ng=1 m=%d" \
                $instance $drain $gate $sourceNet $bulk $model \
                [Number $width] [Number $length] $fingers]
        }
    }
    if {[dict exists $table limiter]} {
        lappend lines {*}[limiter::netlist_lines $table]
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc netlist::Number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc netlist::write {sizesPath out} {
    set table [sizes::load $sizesPath]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [text $table $sizesPath]
    close $channel
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh engine/netlist.tcl SIZES.tcl OUT.spice"
        exit 2
    }
    if {[catch {netlist::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
