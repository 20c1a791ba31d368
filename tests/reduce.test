package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root extract reduce.tcl]
source [file join $root checks path_resistance.tcl]
set cases [file join $root tests cases reduce]
set work [file join $root build reduce tests [pid]]
file delete -force $work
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

# line files
proc lines_of {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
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
        dict create model sg13_hv_pmos kind transistor l 0.4 w 10.0 x $x y 0 \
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
# Magic's extresist repeats the rnode of a net's main node on large arrays; ext2spice sums them
test reduce-2.6 {a repeated rnode adds its capacitance to the first one's} -body {
    set text "scale 1000 1 0.5\nrnode \"RFP\" 0 3303.99 4860 13320 0\nrnode \"RFP\" 0 3880.35 4860 13320 0\nrnode \"RFP\" 0 -142.765 4860 13320 0\n"
    set rnodes [dict get [reduce::parse_res $text repeated.res.ext] rnodes]
    list [dict size $rnodes] [format %.3f [lindex [dict get $rnodes RFP] 0]] [lrange [dict get $rnodes RFP] 1 2]
} -result {1 7041.575 {4860.0 13320.0}}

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

test reduce-3.6 {a failing reduction writes no netlist and exits with 1} -body {
    set out [file join $work cli.spice]
    set status [catch {exec tclsh [file join $root extract reduce.tcl] -fingers 2 \
        -schematic [file join $cases pair_schematic_no_nmos.spice] [file join $cases pair] $out} message options]
    list $status [lindex [dict get $options -errorcode] end] [file exists $out] \
        [string match "reduce: the reduction of *pair holds 8 fingers, the schematic *pair_schematic_no_nmos.spice holds 6: *" $message]
} -result {1 1 0 1}

test reduce-3.7 {a value the reduction cannot write fails naming the element} -body {
    list [catch {reduce::written Inf R3 x_flat} message] $message [catch {reduce::written NaN C7 x_flat} message] $message \
        [reduce::written 2.5e-15 C1 x_flat]
} -result {1 {reduce: the reduction of x_flat gives R3 the value 'Inf'} 1 {reduce: the reduction of x_flat gives C7 the value 'NaN'} 2.5e-15}

test reduce-3.8 {two conductances that overflow their sum fail naming the extraction} -body {
    set folder [file join $work overflow]
    file mkdir $folder
    foreach ending {.ext .res.ext} {
        file copy -force [file join $cases pair$ending] [file join $folder pair$ending]
    }
    write_lines [file join $folder pair.spice] [lmap line [lines_of [file join $cases pair.spice]] {
        regsub {^(R[01] \S+ \S+) \S+$} $line {\1 1e-308}
    }]
    reduced 2 [file join $folder pair]
} -returnCodes error -match glob -result {reduce: *overflow/pair: *}

# the test bridge
set cell rectifier_implant_6m78
set bridge [file join $root build bridge]
set schematic [file join $bridge $cell.spice]
set flat [file join $bridge extracted work $cell ${cell}_flat]
set block [file join $work $cell.spice]

# The block is reduced here, not by make, so that the test neither rewrites
# build/bridge/extracted nor reads a netlist left by an older reducer.
proc reduce_block {} {
    global flat schematic block
    if {![file exists $block]} {
        set result [reduce::netlist $flat $schematic 25]
        set channel [open $block w]
        puts -nonewline $channel [dict get $result text]
        close $channel
        set channel [open $block.counts w]
        puts -nonewline $channel [dict remove $result text]
        close $channel
    }
    set channel [open $block.counts]
    set counts [read $channel]
    close $channel
    return $counts
}

test reduce-4.1 {each port to transistor resistance of the reduced bridge lies within 1 % of Magic's full netlist} -body {
    reduce_block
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
    reduce_block
    set folder [file join $work narrow]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set env(CELL) $cell
    set env(GDS) [file join $bridge $cell.gds]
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
    set result [reduce::netlist [file join $folder work ${cell}_flat] $schematic 25]
    set narrowed [file join $folder reduced.spice]
    set channel [open $narrowed w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    set before [resistance $block VSS sg13_hv_nmos RFN RFP VSS]
    set after [resistance $narrowed VSS sg13_hv_nmos RFN RFP VSS]
    expr {$after > 1.2 * $before}
} -result 1

test reduce-4.3 {the bridge at k = 25 holds 250 fingers in 10 devices, 210 resistors and 78 capacitors of 521.686 fF} -body {
    set counts [reduce_block]
    set total 0.0
    foreach line [lines_of $block] {
        if {[string match C* $line]} {
            set total [expr {$total + [lindex $line 3]}]
        }
    }
    list [dict get $counts fingers] [dict get $counts devices] [dict get $counts resistors] \
        [dict get $counts capacitors] [within $total 521.686e-15 1e-5]
} -result {250 10 210 78 ok}

test reduce-4.4 {the written netlist ends with a checksum of everything above it} -body {
    reduce_block
    set channel [open $block]
    set text [read $channel]
    close $channel
    expr {[checksum::open_seal $text $block] eq [string range $text 0 end-74]}
} -result 1

test reduce-4.5 {a checksum line that does not hold and a missing one are refused} -body {
    set body "* one\n.subckt one A\n.ends one\n"
    set sealed [checksum::seal $body]
    list [catch {checksum::open_seal [string map {one two} $sealed] planted} first] $first \
        [catch {checksum::open_seal $body bare} second] $second
} -result {1 {planted was changed after it was written, its checksum does not hold} 1 {bare does not end with the checksum line that its writer adds}}

# the pair extraction with the PMOS finger at 500 1000, X5 of its netlist, left out of all three files
test reduce-5.1 {a finger missing from all three files of the pair fails with 7 fingers against 8} -body {
    set folder [file join $work pair_short]
    file mkdir $folder
    foreach ending {.ext .res.ext} {
        write_lines [file join $folder pair$ending] \
            [lsearch -all -inline -not [lines_of [file join $cases pair$ending]] {device msubckt sg13_hv_pmos 500 1000 *}]
    }
    write_lines [file join $folder pair.spice] [lsearch -all -inline -not [lines_of [file join $cases pair.spice]] {X5 *}]
    reduced 2 [file join $folder pair]
} -returnCodes error -match glob -result {reduce: the reduction of *pair_short/pair holds 7 fingers, the schematic *pair_schematic.spice holds 8: sg13_hv_pmos l=0.4u between RFN and VOUT, gate VOUT, bulk VOUT: 1 fingers in the reduction of *pair_short/pair against 2 fingers in *pair_schematic.spice; sg13_hv_pmos l=0.4u between RFN and VOUT, gate VOUT, bulk VOUT: 10 um in * against 20 um in *}

test reduce-5.2 {a schematic without XMN1 fails naming both counts} -body {
    reduce::netlist [file join $cases pair] [file join $cases pair_schematic_no_nmos.spice] 2
} -returnCodes error -match glob -result {reduce: the reduction of *pair holds 8 fingers, the schematic *pair_schematic_no_nmos.spice holds 6: sg13_hv_nmos l=0.45u between RFP and VSS, gate RFN, bulk VSS with 2 fingers in the reduction of *pair has no counterpart in *pair_schematic_no_nmos.spice}

test reduce-5.3 {a missing schematic fails with its name} -body {
    reduce::netlist [file join $cases pair] [file join $cases none.spice] 2
} -returnCodes error -match glob -result {reduce: *cases/reduce/none.spice: no such file}

# capacitance against Magic's netlist
test reduce-6.1 {a cap line missing from the .ext fails against the .spice} -body {
    reduced 2 [variant no_cap .ext pair_no_cap.ext]
} -returnCodes error -match glob -result {reduce: capacitance differs, 2 fF between RFN and RFP in *no_cap/pair.spice against 0 fF in *no_cap/pair.ext and *no_cap/pair.res.ext}

# The tolerance on the 5 fF coupling is 1.5 aF, a tenth of a thousandth of it and 1 aF.
proc coupling {name value} {
    set folder [file join $::work $name]
    file mkdir $folder
    foreach ending {.ext .res.ext} {
        file copy -force [file join $::cases pair$ending] [file join $folder pair$ending]
    }
    write_lines [file join $folder pair.spice] \
        [lmap line [lines_of [file join $::cases pair.spice]] {regsub {^C0 VOUT RFP 5f$} $line "C0 VOUT RFP $value"}]
    return [file join $folder pair]
}

test reduce-6.2 {a coupling 1.4 aF above or below the .ext passes} -body {
    list [file exists [reduced 2 [coupling above_in 5.0014f]]] [file exists [reduced 2 [coupling below_in 4.9986f]]]
} -result {1 1}

test reduce-6.3 {a coupling 1.6 aF above the .ext fails} -body {
    reduced 2 [coupling above_out 5.0016f]
} -returnCodes error -match glob -result {reduce: capacitance differs, 5.0016 fF between RFP and VOUT in *above_out/pair.spice against 5 fF in *}

test reduce-6.4 {a coupling 1.6 aF below the .ext fails} -body {
    reduced 2 [coupling below_out 4.9984f]
} -returnCodes error -match glob -result {reduce: capacitance differs, 4.9984 fF between RFP and VOUT in *below_out/pair.spice against 5 fF in *}

test reduce-6.5 {a capacitor of the .spice on no net fails with its line} -body {
    reduced 2 [coupling stray {5f}]
    set folder [file join $work stray]
    write_lines [file join $folder pair.spice] \
        [lmap line [lines_of [file join $folder pair.spice]] {regsub {^C1 RFN RFP} $line {C1 RFN XYZ}}]
    reduced 2 [file join $folder pair]
} -returnCodes error -match glob -result {reduce: *stray/pair.spice:39: capacitor node XYZ is on no net of *stray/pair.ext}

test reduce-6.6 {a negative resistor of the .spice fails with its line} -body {
    reduced 2 [coupling negative {5f}]
    set folder [file join $work negative]
    write_lines [file join $folder pair.spice] \
        [lmap line [lines_of [file join $folder pair.spice]] {regsub {^R3 RFP.n2 RFP.t2 1$} $line {R3 RFP.n2 RFP.t2 -1}}]
    reduced 2 [file join $folder pair]
} -returnCodes error -match glob -result {reduce: *negative/pair.spice:14: negative resistance -1.0}

# an rnode of negative capacitance, of which ext2spice writes no capacitor
proc negative_rnode {name keep} {
    set folder [file join $::work $name]
    file mkdir $folder
    file copy -force [file join $::cases pair.ext] [file join $folder pair.ext]
    write_lines [file join $folder pair.res.ext] \
        [lmap line [lines_of [file join $::cases pair.res.ext]] {regsub {^rnode "RFP.n2" 0 1000 } $line {rnode "RFP.n2" 0 -1000 }}]
    set lines [lines_of [file join $::cases pair.spice]]
    if {!$keep} {
        set lines [lsearch -all -inline -not -regexp $lines {^C6 RFP.n2 VSS }]
    }
    write_lines [file join $folder pair.spice] $lines
    return [file join $folder pair]
}

test reduce-6.7 {a negative rnode that ext2spice leaves out passes} -body {
    file exists [reduced 2 [negative_rnode negative_left_out 0]]
} -result 1

test reduce-6.8 {a negative rnode whose capacitor the .spice still holds fails} -body {
    reduced 2 [negative_rnode negative_kept 1]
} -returnCodes error -match glob -result {reduce: capacitance differs, 38 fF between RFP and VSS in *negative_kept/pair.spice against 37 fF in *}

# planted copies of the bridge's extraction and schematic
proc planted {name} {
    global work flat schematic cell
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach ending {.ext .res.ext .spice} {
        file copy $flat$ending [file join $folder ${cell}_flat$ending]
    }
    file copy $schematic [file join $folder $cell.spice]
    return $folder
}

proc planted_base {folder} {
    return [file join $folder ${::cell}_flat]
}

proc planted_schematic {folder} {
    return [file join $folder $::cell.spice]
}

proc reduce_planted {folder} {
    reduce::netlist [planted_base $folder] [planted_schematic $folder] 25
}

# one field of the first matching line, giving the line's number
proc plant_field {path pattern field value} {
    set lines [lines_of $path]
    set index [lsearch -glob $lines $pattern]
    if {$index < 0} {
        error "no line '$pattern' in $path"
    }
    set line [lindex $lines $index]
    lassign [lindex [regexp -all -indices -inline {\S+} $line] $field] first last
    lset lines $index [string replace $line $first $last $value]
    write_lines $path $lines
    return [expr {$index + 1}]
}

test reduce-7.1 {a finger missing from all three files fails with 249 fingers against 250} -body {
    set folder [planted finger]
    set base [planted_base $folder]
    set resLines [lines_of $base.res.ext]
    set device [lindex $resLines [lsearch -glob $resLines {device msubckt sg13_hv_pmos *}]]
    lassign $device - - model x y - - bulk gate
    write_lines $base.res.ext [lsearch -all -inline -not -exact $resLines $device]
    write_lines $base.ext [lsearch -all -inline -not -glob [lines_of $base.ext] "device msubckt $model $x $y *"]
    write_lines $base.spice [lsearch -all -inline -not -regexp [lines_of $base.spice] "^X\\S+ \\S+ [string map {. \\.} $gate] \\S+ [string map {. \\.} $bulk] $model "]
    reduce_planted $folder
} -returnCodes error -match glob -result {reduce: the reduction of *finger/rectifier_implant_6m78_flat holds 249 fingers, the schematic *finger/rectifier_implant_6m78.spice holds 250: sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 99 fingers in * against 100 fingers in *; sg13_hv_pmos l=0.4u between RFP and VOUT, gate VOUT, bulk VOUT: 990 um in * against 1000 um in *}

# The cut falls inside line 4, at a place that moves with the length of the size table's
# path in the schematic's first line.
test reduce-7.2 {a half-length schematic fails with its file and line} -body {
    set folder [planted half]
    set path [planted_schematic $folder]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2 - 1}]]
    close $channel
    reduce_planted $folder
} -returnCodes error -match glob -result {reduce: *half/rectifier_implant_6m78.spice:4: device XMP2 has model 'V', not sg13_hv_nmos, sg13_hv_pmos or rppd}

test reduce-7.3 {a garbled schematic fails with its file and line} -body {
    set folder [planted garbled]
    set path [planted_schematic $folder]
    write_lines $path [lmap line [lines_of $path] {
        expr {[string match XMN1* $line] ? "XMN1 RFP RFN VSS &%#\u00a7 ~~~ w=?u" : $line}
    }]
    reduce_planted $folder
} -returnCodes error -match glob -result {reduce: *garbled/rectifier_implant_6m78.spice:5: device XMN1 has model '~~~', not sg13_hv_nmos, sg13_hv_pmos or rppd}

test reduce-7.4 {a schematic without XMN1 fails with 250 fingers against 225} -body {
    set folder [planted no_nmos]
    set path [planted_schematic $folder]
    write_lines $path [lsearch -all -inline -not [lines_of $path] {XMN1 *}]
    reduce_planted $folder
} -returnCodes error -match glob -result {reduce: the reduction of *no_nmos/rectifier_implant_6m78_flat holds 250 fingers, the schematic *no_nmos/rectifier_implant_6m78.spice holds 225: sg13_hv_nmos l=0.45u between RFP and VSS, gate RFN, bulk VSS with 25 fingers in * has no counterpart in *}

test reduce-7.5 {a cap line missing from the .ext fails with the coupling of the .spice} -body {
    set folder [planted no_cap]
    set base [planted_base $folder]
    write_lines $base.ext [lsearch -all -inline -not [lines_of $base.ext] {cap "RFN" "RFP" *}]
    reduce_planted $folder
} -returnCodes error -match glob -result {reduce: capacitance differs, 33.0467 fF between RFN and RFP in *no_cap/rectifier_implant_6m78_flat.spice against 0 fF in *no_cap/rectifier_implant_6m78_flat.ext and *}

test reduce-7.6 {a node capacitance of the .ext a tenth of Magic's fails} -body {
    set folder [planted node_tenth]
    plant_field [planted_base $folder].ext {node "RFN" *} 3 6325.66
    reduce_planted $folder
} -returnCodes error -match glob -result {reduce: capacitance differs, 270.507 fF between RFN and VSS in *node_tenth/rectifier_implant_6m78_flat.spice against 213.576 fF in *}

test reduce-7.7 {a capacitor missing from the .spice fails} -body {
    set folder [planted no_spice_cap]
    set base [planted_base $folder]
    write_lines $base.spice [lsearch -all -inline -not [lines_of $base.spice] {C6 VOUT.n0 VSS *}]
    reduce_planted $folder
} -returnCodes error -match glob -result {reduce: capacitance differs, 346.845 fF between VOUT and VSS in *no_spice_cap/rectifier_implant_6m78_flat.spice against 362.01* fF in *}

# non-finite values, each planted in one field of a copy of the bridge's files
set nonFinite {
    8.1 {a resistance of the .res.ext} .res.ext {resist *} 3 resistance
    8.2 {a resistor value of the .spice} .spice {R* *} 3 {resistor value}
    8.3 {a cap line of the .ext} .ext {cap *} 3 capacitance
    8.4 {a node capacitance of the .ext} .ext {node "VOUT" *} 3 capacitance
    8.5 {an rnode capacitance of the .res.ext} .res.ext {rnode "VOUT.n0" *} 3 capacitance
    8.6 {an rnode coordinate of the .res.ext} .res.ext {rnode "VOUT.n0" *} 4 x
    8.7 {a device width of the .ext} .ext {device msubckt sg13_hv_nmos *} 8 {parameter w}
    8.8 {a device area of the .res.ext} .res.ext {device msubckt sg13_hv_pmos *} 13 area
}
foreach {number what ending pattern field figure} $nonFinite {
    foreach value {nan inf -inf 1e400} suffix {1 2 3 4} {
        set planted $value
        if {$figure eq "parameter w"} {
            set planted w=$value
        } elseif {$figure eq "area"} {
            set planted $value,2076
        }
        test reduce-$number.$suffix "$value in $what fails with its file and line" -body {
            set folder [planted nonfinite_$number.$suffix]
            set path [planted_base $folder]$ending
            set line [plant_field $path $pattern $field $planted]
            catch {reduce_planted $folder} message
            expr {$message eq "reduce: $path:$line: $figure '$value' is not a finite number" ? "ok" : $message}
        } -result ok
    }
}

test reduce-8.9 {nan and inf in a capacitor of the .spice fail with its file and line} -body {
    set result {}
    foreach value {nan inf 1e400f} {
        set folder [planted spice_cap_$value]
        set path [planted_base $folder].spice
        set line [plant_field $path {C1 *} 3 $value]
        catch {reduce_planted $folder} message
        lappend result [string equal $message "reduce: $path:$line: capacitor C1: '$value' is not [expr {$value eq "1e400f" ? "a finite number" : "a number"}]"]
    }
    set result
} -result {1 1 1}

test reduce-8.10 {nan and inf in a schematic value fail with its file and line} -body {
    set result {}
    foreach value {nan inf} {
        set folder [planted schematic_$value]
        set path [planted_schematic $folder]
        set line [plant_field $path {XMP2 *} 6 w=$value]
        catch {reduce_planted $folder} message
        lappend result [string equal $message "reduce: $path:$line: device XMP2: w: '$value' is not a number"]
    }
    set result
} -result {1 1}

test reduce-8.11 {a resistance too small to invert fails with its file and line} -body {
    set folder [planted tiny]
    set path [planted_base $folder].spice
    set line [plant_field $path {R* *} 3 1e-320]
    catch {reduce_planted $folder} message
    string equal $message "reduce: $path:$line: resistance 1e-320 is too small to invert"
} -result 1

# the limiter probe: one stack PMOS, the mirror and sense NMOS, two rppd segments and three
# shunt fingers, drawn and extracted with extract/extract.tcl for these tests
set limiterBase [file join $cases limiter]
set limiterSchematic [file join $cases limiter_schematic.spice]

proc limiter_reduced {k {base ""}} {
    global limiterBase limiterSchematic work
    if {$base eq ""} {
        set base $limiterBase
    }
    set result [reduce::netlist $base $limiterSchematic $k]
    set path [file join $work limiter_k$k.spice]
    write_lines $path [list [dict get $result text]]
    return $path
}

# device lines up to ng, or whole for a resistor segment
proc limiter_devices {path} {
    lmap line [lsearch -all -inline -regexp [lines_of $path] {^X}] {
        lrange $line 0 [expr {[lsearch $line ng=*] < 0 ? "end" : [lsearch $line ng=*]}]
    }
}

# a copy of the probe's files, each line that matches a pattern of its file dropped or replaced
proc limiter_variant {name edits} {
    global limiterBase work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach ending {.ext .res.ext .spice} {
        set lines [lines_of $limiterBase$ending]
        if {[dict exists $edits $ending]} {
            foreach {pattern replacement} [dict get $edits $ending] {
                set index [lsearch -regexp $lines $pattern]
                if {$index < 0} {
                    error "no line '$pattern' in $limiterBase$ending"
                }
                set lines [expr {$replacement eq "" ? [lreplace $lines $index $index] \
                    : [lreplace $lines $index $index [regsub $pattern [lindex $lines $index] $replacement]]}]
            }
        }
        write_lines [file join $folder limiter$ending] $lines
    }
    return [file join $folder limiter]
}

# resistance from a port to one node through the wiring of its net
proc node_resistance {path port node} {
    set netlist [path_resistance::read $path]
    set edges {}
    foreach index [dict get $netlist members $port] {
        lassign [lindex [dict get $netlist resistors] $index] a b ohms
        lappend edges $a $b [expr {1.0 / $ohms}]
    }
    path_resistance::effective $edges [string tolower $port] [list [string tolower $node]]
}

test reduce-9.1 {the shunt fingers of the limiter form one group, every other transistor and each rppd segment stay one device} -body {
    limiter_devices [limiter_reduced 25]
} -result {{Xa1r1g1 ldc_shunt_a1r1g1_channel ldc_gate_a1r1g1_gate VSS_a1r1g1_channel VSS_a1r1g1_bulk sg13_hv_nmos w=4u l=1u ng=1} {Xa2r1g1 ldc_gate_a2r1g1_channel ldc_gate_a2r1g1_gate VSS_a2r1g1_channel VSS_a2r1g1_bulk sg13_hv_nmos w=0.5u l=4u ng=1} {Xa3r1g1 VSS_a3r1g1_channel ldc_shunt_a3r1g1_gate VOUT_a3r1g1_channel VOUT_a3r1g1_bulk sg13_hv_pmos w=30u l=0.4u ng=3} {Xa4r1g1 ldc_gate_a4r1g1_channel ldc_gate_a4r1g1_gate VOUT_a4r1g1_channel VOUT_a4r1g1_bulk sg13_hv_pmos w=0.5u l=10u ng=1} {Xs1 VOUT_s1_channel a_8950_n2586_s1_channel VSS_s1_bulk rppd w=0.5u l=25u b=0} {Xs2 a_8950_n2586_s2_channel ldc_shunt_s2_channel VSS_s2_bulk rppd w=0.5u l=25u b=0}}

test reduce-9.2 {two fingers a group split the three shunt fingers as the bridge's, one and two} -body {
    lmap line [limiter_devices [limiter_reduced 2]] {lindex $line end}
} -result {ng=1 ng=1 ng=1 ng=2 ng=1 b=0 b=0}

test reduce-9.3 {one finger a group keeps all eight devices} -body {
    llength [limiter_devices [limiter_reduced 1]]
} -result 8

# The shunt group ties its VOUT terminals, which bypasses a little of the bus before the first
# segment, 6 mohm of 46.5 ohm.
test reduce-9.4 {the segments lie between the nodes of the reduced network, with Magic's resistances} -body {
    set reduced [limiter_reduced 25]
    set magic $limiterBase.spice
    list [lsearch -inline -regexp [lines_of $reduced] {^R\d+ a_8950_n2586_s1_channel a_8950_n2586_s2_channel }] \
        [within [node_resistance $reduced VOUT VOUT_s1_channel] [node_resistance $magic VOUT VOUT.t6] 2e-4] \
        [within [node_resistance $reduced VSS VSS_s1_bulk] [node_resistance $magic VSS VSS.t7] 1e-6]
} -result {{R59 a_8950_n2586_s1_channel a_8950_n2586_s2_channel 84.4241} ok ok}

test reduce-9.5 {all of the .ext's 80.85 fF is kept, the bodies of the segments as nodes of their own} -body {
    set total 0.0
    set bodies {}
    foreach line [lines_of [limiter_reduced 25]] {
        if {![string match C* $line]} continue
        set total [expr {$total + [lindex $line 3]}]
        if {[regexp {^C\d+ (a_\d+_n2500#) VSS_s\d_bulk (\S+)$} $line -> body farads]} {
            lappend bodies $body [format %.6g $farads]
        }
    }
    list [within $total 80.8519e-15 1e-6] $bodies
} -result {ok {a_9950_n2500# 3.23013e-15 a_8950_n2500# 3.214e-15}}

test reduce-9.6 {the reduced probe matches its schematic and signoff's full netlist of the same layout} -body {
    set reduced [structure::read [limiter_reduced 25]]
    list [structure::compare [structure::read $limiterSchematic] $reduced] \
        [structure::compare [structure::read [file join $root tests fixtures limiter_probe_full.spice]] $reduced]
} -result {{} {}}

test reduce-9.7 {a segment missing from all three files fails} -body {
    limiter_reduced 25 [limiter_variant no_segment {
        .ext {{^device rsubckt rppd 9950 } ""}
        .res.ext {{^device rsubckt rppd 9950 } ""}
        .spice {{^X7 } ""}
    }]
} -returnCodes error -match glob -result {reduce: the reduction of *no_segment/limiter:*: the end of Xs1 reaches no port, only net a_8950_n2586_s1_channel}

test reduce-9.8 {the sense NMOS missing from all three files fails naming both counts} -body {
    limiter_reduced 25 [limiter_variant no_sense {
        .ext {{^device msubckt sg13_hv_nmos 5900 } ""}
        .res.ext {{^device msubckt sg13_hv_nmos 5900 } ""}
        .spice {{^X0 .* w=4u l=1u$} ""}
    }]
} -returnCodes error -match glob -result {reduce: the reduction of *no_sense/limiter holds 5 fingers and 2 rppd segments, the schematic *limiter_schematic.spice holds 6 and 2: no sg13_hv_nmos l=1u between LDC_SHUNT and VSS, gate LDC_GATE, bulk VSS in *, * has 1 fingers}

test reduce-9.9 {a resistor of another model fails naming it} -body {
    limiter_reduced 25 [limiter_variant rhigh {.res.ext {{rsubckt rppd 9950 } {rsubckt rhigh 9950 }}}]
} -returnCodes error -match glob -result {reduce: *rhigh/limiter.res.ext:*: device 'rsubckt rhigh' is not an msubckt of sg13_hv_nmos or sg13_hv_pmos nor an rsubckt of rppd}

test reduce-9.10 {a killnode line that cannot be read fails with its line} -body {
    limiter_reduced 25 [limiter_variant killnode {.res.ext {{^killnode } {killnode "x" }}}]
} -returnCodes error -match glob -result {reduce: *killnode/limiter.res.ext:*: cannot read killnode 'killnode "x" "a_8950_n2586#"'}

test reduce-9.11 {a non-finite width of a segment fails with its file and line} -body {
    set base [limiter_variant segment_nan {.ext {{(rsubckt rppd 9950 \S+ \S+ \S+) w=100 } {\1 w=nan }}}]
    set line [expr {[lsearch -regexp [lines_of $base.ext] {rsubckt rppd 9950 }] + 1}]
    catch {limiter_reduced 25 $base} message
    expr {$message eq "reduce: $base.ext:$line: parameter w 'nan' is not a finite number" ? "ok" : $message}
} -result ok

# Magic's netlist leaves out the .ext's capacitance of the net between the segments, whose node
# extresist killed, and still writes its rnodes' capacitance, which is held.
test reduce-9.12 {a capacitor of the net between the segments raised in Magic's netlist fails} -body {
    limiter_reduced 25 [limiter_variant raised {.spice {{^(C\d+ a_8950_n2586.t0 VSS) \S+} {\1 2.5f}}}]
} -returnCodes error -match glob -result {reduce: capacitance differs, 4.37548 fF between VSS and a_8950_n2586# in *raised/limiter.spice against 3.86746 fF in *}

file delete -force $work
cleanupTests
