package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine straps.tcl]
set cases [file join $root tests cases straps]
set work [file join $root build tests straps]
file delete -force $work
file mkdir $work
set leaves [leaf_table::load [file join $root layout leaf leaves.tcl]]
set implant [file join $root tests cases sizes bridge_100_25.tcl]

# make path-resistance on Magic's full netlist of the hand-sized implant-6m78, as
# doc/budget.rst gives it
set measured {
    MP1 {source 0.283 drain 0.335}
    MP2 {source 0.283 drain 0.369}
    MN1 {drain 0.350 source 0.474}
    MN2 {drain 0.349 source 0.441}
}
set measuredWorse 1.475979

proc implant_plan {} {
    global implant leaves
    return [floorplan::plan [sizes::load $implant] $leaves]
}

# the size tables of two readings compared field by field
proc same_table {a b} {
    foreach kind {transistor strap} {
        if {[lsort [dict keys [dict get $a $kind]]] ne [lsort [dict keys [dict get $b $kind]]]} {
            return 0
        }
        dict for {name body} [dict get $a $kind] {
            set other [dict get $b $kind $name]
            if {[dict size $body] != [dict size $other]} {
                return 0
            }
            dict for {field value} $body {
                if {![dict exists $other $field] || [dict get $other $field] ne $value} {
                    return 0
                }
            }
        }
    }
    return [expr {[dict get $a cell] eq [dict get $b cell]}]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test straps-1.1 {the kit's Magic files give the typical sheet, contact and via figures} -body {
    set kit [straps::kit]
    list [dict get $kit sheet] [dict get $kit via] [dict get $kit cut via1] [dict get $kit cut contact]
} -result {{metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088} {contact 17.0 via1 9.0 via2 9.0} {largeWidth 1.42 border 0.005 size 0.19 space 0.22 largeSpace 0.29} {largeWidth 1.51 border 0.0 size 0.16 space 0.18 largeSpace 0.2}}

test straps-1.2 {the typical variant and the gdsii style are read, not a corner or the drc style} -body {
    set kit [straps::kit [file join $cases kit_good]]
    list [dict get $kit sheet] [dict get $kit via] [dict get $kit cut via1] [dict get $kit cut via2]
} -result {{metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088} {contact 17.0 via1 9.0 via2 9.0} {largeWidth 1.42 border 0.005 size 0.19 space 0.22 largeSpace 0.29} {largeWidth 1.42 border 0.005 size 0.19 space 0.22 largeSpace 0.29}}

# kits that must be refused, each with the file and the figure named
foreach {number name pattern} {
    1.3  kit_no_extract   {straps: cannot read */kit_no_extract/ihp-sg13g2-extract.tech, which holds the sheet and via resistances}
    1.4  kit_no_cifout    {straps: cannot read */kit_no_cifout/ihp-sg13g2-cifout.tech, which holds the via cut sizes}
    1.5  kit_no_metal3    {straps: */ihp-sg13g2-extract.tech gives no typical sheet resistance of metal3 (resist (allm3)/metal3)}
    1.6  kit_garbled      {straps: */ihp-sg13g2-extract.tech:13: the typical resistance of metal2 is '8x8', not a positive number of milliohms}
    1.7  kit_nan          {straps: */ihp-sg13g2-extract.tech:22: the typical resistance of via2 is 'NaN', not a positive number of milliohms}
    1.8  kit_inf          {straps: */ihp-sg13g2-extract.tech:15: the typical resistance of metal4 is 'Inf', not a positive number of milliohms}
    1.9  kit_zero         {straps: */ihp-sg13g2-extract.tech:19: the typical resistance of alldiffcont is '0', not a positive number of milliohms}
    1.10 kit_twice        {straps: */ihp-sg13g2-extract.tech:22: the typical resistance of via1 is given twice}
    1.11 kit_truncated    {straps: */ihp-sg13g2-extract.tech gives no typical sheet resistance of metal3 (resist (allm3)/metal3)}
    1.12 kit_no_section   {straps: */ihp-sg13g2-extract.tech has no extract section}
    1.13 kit_no_large     {straps: */ihp-sg13g2-cifout.tech gives no large-array width of via2 in its gdsii style}
    1.14 kit_centimicrons {straps: */ihp-sg13g2-cifout.tech:7: the gdsii style is scaled in '', not nanometers}
    1.15 kit_grid_garbled {straps: */ihp-sg13g2-cifout.tech:35: squares-grid of via1 reads '5 190', not border, size and spacing}
} {
    test straps-$number "a kit with $name is refused" -body {
        straps::kit [file join $cases $name]
    } -returnCodes error -match glob -result $pattern
}

test straps-2.1 {a via1 on a contact column under a 2.0 um stripe holds five cuts} -body {
    straps::cuts [straps::kit] via1 0.20 1.90
} -result 5

test straps-2.2 {an array wider than 1.42 um both ways takes the wider spacing} -body {
    set kit [straps::kit]
    list [straps::cuts $kit via2 5.90 1.42] [straps::cuts $kit via2 5.90 1.43]
} -result {42 36}

test straps-3.1 {the worse path of implant-6m78 lies within 25 % of make path-resistance} -body {
    set path [straps::path [implant_plan]]
    set error [expr {[dict get $path worse] / $measuredWorse - 1}]
    puts [format "straps-3.1: %s predicted %.3f ohm, measured %.3f ohm, %+.1f %%" \
        [dict get $path worsePath] [dict get $path worse] $measuredWorse [expr {100 * $error}]]
    list [dict get $path worsePath] [expr {abs($error) <= 0.25}]
} -result {{RFN high} 1}

# The engine-sized implant-6m78 of 2 x 500 PMOS and 2 x 75 NMOS fingers read 1.335129 ohm
# on its worse path in make path-resistance of the CI run of commit 49c833a.
test straps-3.1.1 {the worse path of the engine-sized implant-6m78 lies within 25 % of make path-resistance} -body {
    set plan [floorplan::plan [sizes::load [file join $root tests cases straps implant_6m78_engine.tcl]] $leaves]
    set error [expr {[dict get [straps::path $plan] worse] / 1.335129 - 1}]
    puts [format "straps-3.1.1: predicted %+.1f %% from the measured path" [expr {100 * $error}]]
    expr {abs($error) <= 0.25}
} -result 1

test straps-3.2 {each terminal of implant-6m78 lies within a factor of 1.5 of make path-resistance} -body {
    set path [straps::path [implant_plan]]
    set outside {}
    dict for {name nets} $measured {
        dict for {net ohm} $nets {
            set predicted [dict get $path terminals $name $net ohm]
            set ratio [expr {$predicted / $ohm}]
            puts [format "straps-3.2: %s %-6s predicted %.3f ohm, measured %.3f ohm, ratio %.2f" $name $net $predicted $ohm $ratio]
            if {$ratio > 1.5 || $ratio < 1 / 1.5} {
                lappend outside "$name $net"
            }
        }
    }
    set outside
} -result {}

test straps-3.3 {every terminal is the sum of its parts, each of them positive} -body {
    set path [straps::path [implant_plan]]
    set wrong {}
    dict for {name nets} [dict get $path terminals] {
        dict for {net terminal} $nets {
            set sum 0.0
            dict for {part ohm} [dict get $terminal parts] {
                if {!($ohm > 0)} {
                    lappend wrong "$name $net $part"
                }
                set sum [expr {$sum + $ohm}]
            }
            if {abs($sum - [dict get $terminal ohm]) > 1e-12} {
                lappend wrong "$name $net sum"
            }
        }
    }
    list $wrong [dict keys [dict get $path terminals MN1 source parts]]
} -result {{} {contacts via1 stripes via2 feed bus}}

# The VOUT pin moved to one end of its bus lengthens the drain path of the far PMOS, and the
# VSS pin moved to the other end that of the far NMOS, so either path can be made the worse.
proc moved_plan {voutSide} {
    set plan [implant_plan]
    lassign [dict get $plan buses VOUT] x1 y1 x2 y2
    lassign [dict get $plan pins VOUT] layer x y number
    dict set plan pins VOUT [list $layer [expr {$voutSide eq "right" ? $x2 - 1 : $x1 + 1}] $y $number]
    lassign [dict get $plan pins VSS] layer x y number
    dict set plan pins VSS [list $layer [expr {$voutSide eq "right" ? $x1 + 1 : $x2 - 1}] $y $number]
    return $plan
}

test straps-3.4 {the worse path is RFP high where its terminals lie far from the pins} -body {
    set path [straps::path [moved_plan right]]
    list [dict get $path worsePath] \
        [expr {[dict get $path paths "RFP high"] > [dict get $path paths "RFN high"]}] \
        [expr {[dict get $path worse] == [dict get $path paths "RFP high"]}]
} -result {{RFP high} 1 1}

test straps-3.5 {the worse path is RFN high where its terminals lie far from the pins} -body {
    set path [straps::path [moved_plan left]]
    list [dict get $path worsePath] \
        [expr {[dict get $path paths "RFN high"] > [dict get $path paths "RFP high"]}] \
        [expr {[dict get $path worse] == [dict get $path paths "RFN high"]}]
} -result {{RFN high} 1 1}

test straps-3.6 {a path with a garbled kit figure is refused} -body {
    straps::path [implant_plan] [straps::kit [file join $cases kit_garbled]]
} -returnCodes error -match glob -result {straps: *kit_garbled/ihp-sg13g2-extract.tech:13: *}

# tables chosen for a few counts, unequal both ways: each is read back, drawn without a
# refusal, within the budget and within the chooser's limits
foreach {number np nn} {
    4.1 100 25
    4.2 25 100
    4.3 400 100
    4.4 40 100
    4.19 50 20
} {
    test straps-$number "the table chosen for NP $np and NN $nn is drawn within 2 ohm" -body {
        set sizes [straps::choose $np $nn $leaves]
        set path [file join $work choose_${np}_$nn.tcl]
        write_file $path [straps::table $sizes rectifier_choose]
        set table [sizes::load $path]
        set plan [floorplan::plan $table $leaves]
        set ohm [dict get [straps::path $plan] worse]
        set pmos [dict get $table transistor pmos_diode]
        set nmos [dict get $table transistor nmos_switch]
        puts [format "straps-$number: NP %d in %d rows, NN %d in %d rows, bus %s um: %.3f ohm, %.1f um2" \
            [dict get $pmos fingers] [dict get $pmos rows] [dict get $nmos fingers] [dict get $nmos rows] \
            [dict get $table strap bus width] $ohm [floorplan::area $plan]]
        list [dict exists $sizes cell] [same_table [dict create cell rectifier_choose {*}$sizes] $table] \
            [dict get $pmos fingers] [dict get $nmos fingers] [expr {$ohm <= 2.0}] \
            [expr {[dict get $pmos feed] <= $straps::maxFeed && [dict get $nmos feed] <= $straps::maxFeed}] \
            [expr {[dict get $table strap bus width] < 10.0}]
    } -result [list 0 1 $np $nn 1 1 1]
}

test straps-4.5 {the choice is the least area within the budget among the candidates} -body {
    set candidates [straps::candidates 100 25 $leaves]
    set sizes [straps::choose 100 25 $leaves]
    set areas [lmap candidate $candidates {
        expr {[dict get $candidate ohm] <= 2.0 ? [dict get $candidate area] : [continue]}}]
    set chosen [lmap candidate $candidates {
        expr {[dict get $candidate sizes] eq $sizes ? [dict get $candidate area] : [continue]}}]
    list [llength $chosen] [expr {[lindex $chosen 0] == [tcl::mathfunc::min {*}$areas]}]
} -result {1 1}

test straps-4.6 {a budget below every candidate fails, naming the budget and the best path} -body {
    straps::choose 100 25 $leaves 0.5
} -returnCodes error -match glob -result {straps: no choice for NP 100 and NN 25 keeps the conduction path within the budget of 0.5 ohm; the best found is * ohm, with * PMOS rows, * NMOS rows and a * um bus}

test straps-4.7 {a budget just under the best path fails and one at it is met} -body {
    set lowest [tcl::mathfunc::min {*}[lmap candidate [straps::candidates 100 25 $leaves] {dict get $candidate ohm}]]
    set under [catch {straps::choose 100 25 $leaves [expr {$lowest * (1 - 1e-9)}]} message]
    set sizes [straps::choose 100 25 $leaves $lowest]
    set ohm [dict get [straps::path [floorplan::plan $sizes $leaves]] worse]
    list $under [string match "*within the budget of*" $message] [expr {$ohm <= $lowest}]
} -result {1 1 1}

foreach {number np nn budget pattern} {
    4.8  397 100 2.0 {straps: NP 397 does not divide into rows of at most 100.0 um within 4.0 to 1 of square; the nearest counts that do are 396 and 399}
    4.9  100 101 2.0 {straps: NN 101 does not divide into rows of at most 100.0 um within 4.0 to 1 of square; the nearest counts that do are 100 and 102}
    4.10 100.5 25 2.0 {straps: NP must be a whole number of at least 2 fingers, got '100.5'}
    4.11 100 x 2.0 {straps: NN must be a whole number of at least 2 fingers, got 'x'}
    4.12 1 25 2.0 {straps: NP must be a whole number of at least 2 fingers, got '1'}
    4.16 0100 25 2.0 {straps: NP must be a whole number of at least 2 fingers, got '0100'}
    4.13 100 25 -1 {straps: the budget must be a positive number of ohms, got '-1'}
    4.14 100 25 Inf {straps: the budget must be a positive number of ohms, got 'Inf'}
    4.15 100 25 {} {straps: the budget must be a positive number of ohms, got ''}
} {
    test straps-$number "choose refuses NP $np, NN $nn and budget '$budget'" -body {
        straps::choose $np $nn $leaves $budget
    } -returnCodes error -result $pattern
}

# A row of 10 NMOS fingers is 8.30 um, which two feeds of 4.0 um and their gap fill exactly;
# the floorplan's sum comes out a rounding error over, so the chooser takes 3.9 um.
test straps-4.17 {a feed that would fill the row exactly is narrowed to one the floorplan takes} -body {
    set sizes [sizes::load [file join $root tests cases sizes small.tcl]]
    dict set sizes transistor nmos_switch fingers 20
    dict set sizes transistor nmos_switch rows 2
    dict set sizes transistor nmos_switch feed 4.0
    set refused [catch {floorplan::plan $sizes $leaves} message]
    set feed [straps::feedWidth nmos_switch 10 $leaves]
    dict set sizes transistor nmos_switch feed [straps::Number $feed]
    list $refused [straps::Number $feed] [dict get [floorplan::plan $sizes $leaves] arrays MN1 geometry feed]
} -result {1 3.9 3.9}

test straps-4.18 {every stripe count of the chooser gives stripes the floorplan takes} -body {
    set sizes [sizes::load [file join $root tests cases sizes small.tcl]]
    set refused {}
    foreach role {pmos_diode nmos_switch} {
        for {set count 2} {$count <= $straps::maxStripes} {incr count} {
            dict set sizes transistor $role stripes $count
            dict set sizes transistor $role stripe [straps::Number [straps::stripeWidth $role $count]]
            if {[catch {floorplan::plan $sizes $leaves}]} {
                lappend refused "$role $count"
            }
        }
    }
    set refused
} -result {}

test straps-5.1 {the least area within the budget wins in either order} -body {
    set small {area 100.0 ohm 1.9 sizes small}
    set large {area 200.0 ohm 1.0 sizes large}
    list [dict get [straps::least [list $small $large] 2.0] sizes] \
        [dict get [straps::least [list $large $small] 2.0] sizes] \
        [dict get [straps::least [list $small $large] 1.5] sizes] \
        [dict get [straps::least [list $large $small] 1.5] sizes]
} -result {small small large large}

test straps-5.2 {between equal areas the lower path wins in either order} -body {
    set higher {area 100.0 ohm 1.9 sizes higher}
    set lower {area 100.0 ohm 1.2 sizes lower}
    list [dict get [straps::least [list $higher $lower] 2.0] sizes] \
        [dict get [straps::least [list $lower $higher] 2.0] sizes]
} -result {lower lower}

test straps-5.3 {no candidate within the budget gives none, and the budget itself is within} -body {
    set candidate {area 100.0 ohm 1.9 sizes only}
    list [straps::least [list $candidate] 1.8999] [dict get [straps::least [list $candidate] 1.9] sizes]
} -result {{} only}

test straps-6.1 {rows stay within 100 um: 3 rows of 128 PMOS fingers, not of 129} -body {
    list [expr {3 in [straps::rowChoices pmos_diode 384 $leaves]}] \
        [expr {3 in [straps::rowChoices pmos_diode 387 $leaves]}]
} -result {1 0}

test straps-6.2 {arrays stay within 4 to 1: one row of 55 NMOS fingers, not of 56} -body {
    list [straps::rowChoices nmos_switch 55 $leaves] [straps::rowChoices nmos_switch 56 $leaves]
} -result {1 {2 4}}

test straps-7.1 {the size table text of implant-6m78 reads back to the same table} -body {
    set table [sizes::load $implant]
    set path [write_file [file join $work implant.tcl] [straps::table $table [dict get $table cell]]]
    same_table [sizes::load $path] $table
} -result 1

test straps-7.2 {the size table text names its cell and what chose it} -body {
    set table [sizes::load $implant]
    lrange [split [straps::table $table rectifier_other] \n] 0 2
} -result {{# size table of rectifier_other, chosen by engine/straps.tcl} {} {cell rectifier_other}}

cleanupTests
