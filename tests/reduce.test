package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root extract reduce.tcl]
source [file join $root checks path_resistance.tcl]
set cases [file join $root tests cases reduce]
set work [file join $root build reduce tests]
file mkdir $work

set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# the reduced netlist of the test extraction, written beside the other results
proc reduced {k {base ""}} {
    global cases work
    if {$base eq ""} {
        set base [file join $cases pair]
    }
    set result [reduce::netlist $base [file join $cases pair_schematic.spice] $k]
    set path [file join $work pair_k$k.spice]
    set channel [open $path w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    return $path
}

proc device_lines {path} {
    set channel [open $path]
    set lines [lsearch -all -inline -regexp [split [read $channel] \n] {^X}]
    close $channel
    return [lmap line $lines {lrange $line 0 [lsearch $line ng=*]}]
}

# a copy of the test extraction with one of its files replaced
proc variant {name suffix source} {
    global cases work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach ending {.ext .res.ext .spice} {
        if {$ending eq $suffix} {
            if {$source ne ""} {
                file copy [file join $cases $source] [file join $folder pair$ending]
            }
        } else {
            file copy [file join $cases pair$ending] [file join $folder pair$ending]
        }
    }
    return [file join $folder pair]
}

proc resistance {path net model gate netA netB} {
    set netlist [path_resistance::read $path]
    set transistor [path_resistance::find_transistor $netlist [path_resistance::transistors $netlist] $model $gate $netA $netB]
    return [path_resistance::terminal_resistance $netlist $net $transistor]
}

proc within {value expected fraction} {
    if {abs($value - $expected) <= $fraction * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# grouping
test reduce-1.1 {two neighbouring fingers become one device of twice the width} -body {
    device_lines [reduced 2]
} -result {{Xa1r1g1 RFP_a1r1g1_channel RFN_a1r1g1_gate VSS_a1r1g1_channel VSS_a1r1g1_bulk sg13_hv_nmos w=20u l=0.45u ng=2} {Xa2r1g1 VOUT_a2r1g1_channel VOUT_a2r1g1_gate RFN_a2r1g1_channel VOUT_a2r1g1_bulk sg13_hv_pmos w=20u l=0.4u ng=2} {Xa3r1g1 VOUT_a3r1g1_channel VOUT_a3r1g1_gate RFP_a3r1g1_channel VOUT_a2r1g1_bulk sg13_hv_pmos w=20u l=0.4u ng=2} {Xa3r1g2 VOUT_a3r1g2_channel VOUT_a3r1g2_gate RFP_a3r1g2_channel VOUT_a2r1g1_bulk sg13_hv_pmos w=20u l=0.4u ng=2}}

test reduce-1.2 {a group larger than every row joins no fingers of another net in the same row} -body {
    lmap line [device_lines [reduced 6]] {lrange $line 4 end}
} -result {{VSS_a1r1g1_bulk sg13_hv_nmos w=20u l=0.45u ng=2} {VOUT_a2r1g1_bulk sg13_hv_pmos w=20u l=0.4u ng=2} {VOUT_a2r1g1_bulk sg13_hv_pmos w=40u l=0.4u ng=4}}

test reduce-1.3 {one finger a group keeps every device} -body {
    llength [device_lines [reduced 1]]
} -result 8

test reduce-1.4 {diffusion area and perimeter are summed by terminal} -body {
    set channel [open [reduced 4]]
    set line [lsearch -inline -regexp [split [read $channel] \n] {^Xa3r1g1 }]
    close $channel
    lrange $line 9 end
} -result {as=10.6p ad=7.6p ps=62.12u pd=41.52u pre_layout=0}

# PMOS fingers of one array at the given places in x, all at one y
proc row_of {xs} {
    lmap x $xs {
        dict create model sg13_hv_pmos l 0.4 w 10.0 x $x y 0 \
            gate [list node g$x net VOUT] bulk {node b net VOUT} \
            channel [list [dict create node a$x net RFP] [dict create node d$x net VOUT]]
    }
}

proc group_sizes {xs k} {
    lmap group [reduce::group [row_of $xs] $k] {llength [dict get $group fingers]}
}

test reduce-1.5 {a row of three is split as evenly as it can be} -body {
    group_sizes {0 100 200} 2
} -result {1 2}

test reduce-1.6 {a step of three pitches starts a new row, in either order of the fingers} -body {
    list [group_sizes {0 100 200 500 600} 10] [group_sizes {600 500 200 100 0} 10]
} -result {{3 2} {3 2}}

test reduce-1.7 {a step of one and a half pitches does not} -body {
    group_sizes {0 100 200 350} 10
} -result 4

# wiring
test reduce-2.1 {the resistance from RFP to the shorted terminals of the four-finger array matches the hand figure of 0.927083 ohm} -body {
    within [resistance [reduced 2] RFP sg13_hv_pmos VOUT RFP VOUT] 0.927083 1e-6
} -result ok

test reduce-2.2 {one finger a group keeps every port to array resistance of the full netlist} -body {
    set full [file join $cases pair.spice]
    set result {}
    foreach {net model gate a b} {
        VOUT sg13_hv_pmos VOUT RFP VOUT
        VOUT sg13_hv_pmos VOUT RFN VOUT
        RFP sg13_hv_nmos RFN RFP VSS
    } {
        lappend result [within [resistance [reduced 1] $net $model $gate $a $b] \
            [resistance $full $net $model $gate $a $b] 1e-9]
    }
    lsort -unique $result
} -result ok

# A group ties its terminals along the strap together through their contacts, which bypasses
# the strap a little for the arrays beyond it.
test reduce-2.3 {four fingers a group shorten the VOUT path of the array beyond, by 0.019 ohm here} -body {
    set full [file join $cases pair.spice]
    set reduced [resistance [reduced 4] VOUT sg13_hv_pmos VOUT RFN VOUT]
    list [within [resistance $full VOUT sg13_hv_pmos VOUT RFN VOUT] 1.9 1e-9] [within $reduced 1.881489 1e-6]
} -result {ok ok}

test reduce-2.4 {all of Magic's capacitance is kept, 67 fF} -body {
    set channel [open [reduced 2]]
    set total 0.0
    foreach line [split [read $channel] \n] {
        if {[string match C* $line]} {
            set total [expr {$total + [lindex $line 3]}]
        }
    }
    close $channel
    within $total 67e-15 1e-6
} -result ok

test reduce-2.5 {a capacitor goes to the nearer node of the other net, in either order} -body {
    set places {a {0 0} b {10 0}}
    list [reduce::nearest $places {a b} 2 0] [reduce::nearest $places {b a} 2 0] \
        [reduce::nearest $places {a b} 8 0] [reduce::nearest $places {b a} 8 0]
} -result {a a b b}

# inputs that cannot be read
test reduce-3.1 {a device line that cannot be read fails with its line} -body {
    reduced 2 [variant garbled .res.ext garbled_device.res.ext]
} -returnCodes error -match glob -result {reduce: *garbled/pair.res.ext:61: device sg13_hv_pmos at 100 1000 has 9 terminal fields, a MOS needs 10}

test reduce-3.2 {a missing netlist fails with its name} -body {
    reduced 2 [variant no_netlist .spice ""]
} -returnCodes error -match glob -result {reduce: no file *no_netlist/pair.spice}

test reduce-3.3 {a missing extraction fails with its name} -body {
    reduced 2 [variant no_extraction .res.ext ""]
} -returnCodes error -match glob -result {reduce: no file *no_extraction/pair.res.ext}

test reduce-3.4 {a group of no fingers is refused} -body {
    reduced 0
} -returnCodes error -result {reduce: fingers a group must be a whole number of at least 1, not '0'}

test reduce-3.5 {a netlist with a resistor fewer than the extraction fails} -body {
    set folder [variant short_netlist .spice ""]
    set channel [open [file join $cases pair.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $folder.spice w]
    puts -nonewline $channel [join [lsearch -all -inline -not $lines {R5 *}] \n]
    close $channel
    reduced 2 $folder
} -returnCodes error -match glob -result {reduce: *short_netlist/pair.spice has 26 resistors, *short_netlist/pair.res.ext has 27}

# the bridge of implant-6m78
set cell rectifier_implant_6m78
set flat [file join $root build extracted work $cell ${cell}_flat]
set block [file join $root build extracted $cell.spice]

proc build_block {} {
    global root cell
    exec make -C $root --no-print-directory build/extracted/$cell.spice 2>@1
}

test reduce-4.1 {each port to transistor resistance of the reduced bridge lies within 1 % of Magic's full netlist} -body {
    build_block
    set result {}
    foreach {net model gate a b} {
        VOUT sg13_hv_pmos VOUT RFP VOUT
        VOUT sg13_hv_pmos VOUT RFN VOUT
        RFP sg13_hv_pmos VOUT RFP VOUT
        RFN sg13_hv_pmos VOUT RFN VOUT
        RFP sg13_hv_nmos RFN RFP VSS
        VSS sg13_hv_nmos RFN RFP VSS
        RFN sg13_hv_nmos RFP RFN VSS
        VSS sg13_hv_nmos RFP RFN VSS
    } {
        lappend result [within [resistance $block $net $model $gate $a $b] \
            [resistance $flat.spice $net $model $gate $a $b] 0.01]
    }
    set result
} -result {ok ok ok ok ok ok ok ok}

test reduce-4.2 {the reduction reads the layout: half a ground bus raises the path of MN1} -body {
    build_block
    set folder [file join $work narrow]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set env(CELL) $cell
    set env(GDS) [file join $root build gds $cell.gds]
    set env(OUT) [file join $folder $cell.gds]
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $cases narrow_strap.tcl] </dev/null >& narrow.log}]
    set env(GDS) $env(OUT)
    set env(WORK) [file join $folder work]
    if {!$status} {
        set status [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root extract extract.tcl] </dev/null >& extract.log}]
    }
    cd $here
    if {$status} {
        error "magic failed in $folder"
    }
    set result [reduce::netlist [file join $folder work ${cell}_flat] [file join $root build implant-6m78 $cell.spice] 25]
    set narrowed [file join $folder reduced.spice]
    set channel [open $narrowed w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    set before [resistance $block VSS sg13_hv_nmos RFN RFP VSS]
    set after [resistance $narrowed VSS sg13_hv_nmos RFN RFP VSS]
    expr {$after > 1.2 * $before}
} -result 1

cleanupTests
