source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval limiter {
    # the device table of each of the limiter's own devices, which takes its size from the leaf
    variable devices {stack limiter_stack mirror limiter_mirror sense limiter_sense}

    # the leaf of one rppd segment of the pull-up
    variable segmentLeaf limiter_resistor

    # the prefixes of each limiter's nets and instances
    variable limiters {
        dc  {nets ldc_  instances XLDC_}
        rfp {nets lrfp_ instances XLRFP_}
        rfn {nets lrfn_ instances XLRFN_}
    }

    # options of the search
    variable stacks {1 2 3}
    variable segmentCounts {2 4 8 16 32}
    variable shunts {20 40 80}

    # the drain-source rating of the hv devices and the top of the operating amplitude
    variable rating 3.3
    variable stressAmplitude 5.0

    # the most that a limiter may draw at the normal output, as a share of the load
    variable leakageShare 0.01
    variable kneeCurrent 100e-6

    variable passives {typ bcs wcs}

    # the corners that the report gives, the benches' own and one crossing
    variable reported {tt ss_cold ff_hot ss_cold_bcs}
    variable crossings {ss_cold_bcs {process ss temp -40 res bcs}}

    # bisection steps, and the stack currents of the cached curves a decade
    variable steps 32
    variable density 20

    # points of the stress curve over the peak current at the top amplitude
    variable stressPoints 80

    variable curves {}
    variable ohms {}
    variable endOhm ""
}

# pairings and corners
proc limiter::pairings {} {
    variable passives
    set pairings {}
    foreach process [corners::names process] {
        foreach temp $tables::temperatures {
            foreach passive $passives {
                lappend pairings [list $process $temp $passive]
            }
        }
    }
    return $pairings
}

proc limiter::pairing_name {pairing} {
    lassign $pairing process temp passive
    return "$process, $temp C, $passive"
}

proc limiter::corner {name} {
    variable crossings
    if {[dict exists $crossings $name]} {
        set values [dict get $crossings $name]
    } elseif {[dict exists $spice::corners $name]} {
        set values [spice::corner $name]
    } else {
        error "limiter: unknown corner '$name', expected one of [join [concat [dict keys $spice::corners] [dict keys $crossings]] {, }]"
    }
    return [list [dict get $values process] [dict get $values temp] [dict get $values res]]
}

# rppd

# model, width and length in um of one segment, from its leaf
proc limiter::segment {} {
    variable segmentLeaf
    set leaf [dict get [leaf_table::load [file join $sizing::root layout leaf leaves.tcl]] $segmentLeaf]
    return [dict create model [dict get $leaf device] width [dict get $leaf width] length [dict get $leaf length]]
}

# End resistance of one rppd segment: rzspec / w at each end, as the kit's rppd subcircuit in
# resistors_mod.lib sets its rc.
proc limiter::end_ohm {} {
    variable endOhm
    if {$endOhm ne ""} {
        return $endOhm
    }
    set path [file join [corners::models] resistors_mod.lib]
    if {[catch {open $path} channel]} {
        error "limiter: the kit [file tail [corners::kit]] has no resistors_mod.lib"
    }
    set text [read $channel]
    close $channel
    if {![regexp -nocase {(?:^|\n)\s*\.subckt\s+rppd\s(.*?)\n\s*\.ends} $text -> body]} {
        error "limiter: $path has no subcircuit rppd"
    }
    if {![regexp -nocase {\mrzspec\s*=\s*(\S+)} $body -> rzspec] || ![number::finite $rzspec] || $rzspec <= 0} {
        error "limiter: the rppd subcircuit of $path gives no positive rzspec"
    }
    set endOhm [expr {$rzspec / ([dict get [segment] width] * 1e-6)}]
    return $endOhm
}

# one segment at a passive corner: the sheet resistance of its cornerRES.lib section over the
# drawn squares, and both ends
proc limiter::segment_ohm {passive} {
    variable ohms
    if {[dict exists $ohms $passive]} {
        return [dict get $ohms $passive]
    }
    set section [corners::section res $passive]
    if {![dict exists $section params rsh_rppd]} {
        error "limiter: section [dict get $section section] of [dict get $section file] gives no rsh_rppd"
    }
    set sheet [dict get $section params rsh_rppd]
    if {![number::finite $sheet] || $sheet <= 0} {
        error "limiter: section [dict get $section section] of [dict get $section file] gives rsh_rppd '$sheet', not a positive number"
    }
    set segment [segment]
    set ohm [expr {$sheet * [dict get $segment length] / [dict get $segment width] + 2 * [end_ohm]}]
    dict set ohms $passive $ohm
    return $ohm
}

# stack and mirror

# The stack current against the voltage of n stack devices and the mirror, cached over a log
# grid of the current: the drop of one stack device and the mirror's gate voltage at each
# point. The grid keeps inside the forward range of both tables.
proc limiter::curve {process temp} {
    variable curves
    variable density
    if {[dict exists $curves $process/$temp]} {
        return [dict get $curves $process/$temp]
    }
    lassign [tables::span limiter_stack $process $temp] stackLeast stackMost
    lassign [tables::span limiter_mirror $process $temp] mirrorLeast mirrorMost
    set least [expr {max($stackLeast, $mirrorLeast)}]
    set most [expr {min($stackMost, $mirrorMost)}]
    set currents [list $least]
    for {set k [expr {int(floor(log10($least) * $density)) + 1}]} {pow(10, double($k) / $density) < $most} {incr k} {
        lappend currents [expr {pow(10, double($k) / $density)}]
    }
    lappend currents $most

    set logs {}
    set drops {}
    set gates {}
    foreach current $currents {
        lappend logs [expr {log($current)}]
        lappend drops [tables::drop limiter_stack $process $temp $current]
        lappend gates [tables::drop limiter_mirror $process $temp $current]
    }
    set curve [dict create logs $logs drops $drops gates $gates]
    dict set curves $process/$temp $curve
    return $curve
}

# the voltage range of n stack devices and the mirror that the curve holds
proc limiter::stack_span {process temp stack} {
    set curve [curve $process $temp]
    set drops [dict get $curve drops]
    set gates [dict get $curve gates]
    return [list [expr {$stack * [lindex $drops 0] + [lindex $gates 0]}] \
        [expr {$stack * [lindex $drops end] + [lindex $gates end]}]]
}

# the stack current and the mirror's gate voltage at a voltage across n stack devices and the
# mirror, interpolated in the logarithm of the current
proc limiter::stack {process temp stack voltage} {
    set curve [curve $process $temp]
    set drops [dict get $curve drops]
    set gates [dict get $curve gates]
    set logs [dict get $curve logs]
    lassign [stack_span $process $temp $stack] lowest highest
    if {![number::finite $voltage] || $voltage < $lowest || $voltage > $highest} {
        error [format "limiter: %s V across %d stack devices and the mirror is outside the tables at %s, %s C, which hold %.4g to %.4g V" \
            $voltage $stack $process $temp $lowest $highest]
    }
    set below 0
    set above [expr {[llength $logs] - 1}]
    while {$above - $below > 1} {
        set middle [expr {($below + $above) / 2}]
        if {$stack * [lindex $drops $middle] + [lindex $gates $middle] < $voltage} {
            set below $middle
        } else {
            set above $middle
        }
    }
    set low [expr {$stack * [lindex $drops $below] + [lindex $gates $below]}]
    set high [expr {$stack * [lindex $drops $above] + [lindex $gates $above]}]
    set t [expr {($voltage - $low) / ($high - $low)}]
    set log [expr {[lindex $logs $below] + $t * ([lindex $logs $above] - [lindex $logs $below])}]
    set gate [expr {[lindex $gates $below] + $t * ([lindex $gates $above] - [lindex $gates $below])}]
    return [list [expr {exp($log)}] $gate]
}

# limiter current

# The DC current of one limiter at a voltage across it. The stack current sets the mirror's
# gate, the sense NMOS carries its saturated current at that gate, or what the pull-up passes
# where SHUNT reaches VSS, and the shunt fingers conduct at the drop across the pull-up.
proc limiter::current {option pairing voltage} {
    lassign $pairing process temp passive
    set resistance [expr {[dict get $option segments] * [segment_ohm $passive]}]
    lassign [stack $process $temp [dict get $option stack] $voltage] stack gate
    set saturated [tables::current limiter_sense $process $temp [list vgs $gate]]
    set sense [expr {min($saturated, $voltage / $resistance)}]
    set drive [expr {$sense * $resistance}]
    set shunt [expr {[dict get $option shunt] * [tables::current pmos_stack $process $temp [list vsd $drive]]}]
    set total [expr {$stack + $sense + $shunt}]
    foreach value [list $stack $sense $shunt $total] {
        if {![number::finite $value]} {
            error "limiter: the current at $voltage V, [pairing_name $pairing], is '$value', not a finite number"
        }
    }
    return [dict create stack_a $stack gate_v $gate sense_a $sense drive_v $drive shunt_a $shunt total_a $total]
}

proc limiter::total {option pairing voltage} {
    return [dict get [current $option $pairing $voltage] total_a]
}

# The voltage at which a limiter carries a current, by bisection over the range of its tables:
# the stack curve, and the shunt finger's sweep, which the gate drive never passes while the
# voltage stays within it.
proc limiter::voltage {option pairing target} {
    lassign [reach $option $pairing $target] voltage kind
    if {$kind ne "exact"} {
        error [format "limiter: %s draws less than %.4g A at %.4g V, the top of its tables at %s" \
            [Describe $option] $target $voltage [pairing_name $pairing]]
    }
    return $voltage
}

# The voltage at a current as {voltage exact}, or as {top above} where the limiter draws less
# at the top of its tables, so that the voltage lies above it.
proc limiter::reach {option pairing target} {
    lassign $pairing process temp
    if {![number::finite $target] || $target <= 0} {
        error "limiter: the current must be a positive number, got '$target'"
    }
    lassign [stack_span $process $temp [dict get $option stack]] low high
    set high [expr {min($high, [tables::top pmos_stack $process $temp vsd])}]
    set least [total $option $pairing $low]
    if {$target <= $least} {
        error [format "limiter: %.4g A is below what %s draws at %.4g V, the foot of its tables at %s" \
            $target [Describe $option] $low [pairing_name $pairing]]
    }
    if {[total $option $pairing $high] < $target} {
        return [list $high above]
    }
    return [list [Bisect $low $high [list limiter::Below $option $pairing $target]] exact]
}

# The voltage between low and high at which a test {*}below VOLTAGE turns from true to false,
# by bisection. Each caller has checked that it is true at low and false at high.
proc limiter::Bisect {low high below} {
    variable steps
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$below $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# whether a limiter carries less than a current, the forced current or what the bridge drives
proc limiter::Below {option pairing target voltage} {
    expr {[total $option $pairing $voltage] < $target}
}

proc limiter::BelowForce {option pairing output fingers force voltage} {
    expr {[Shared $option $pairing $output $fingers $voltage] < $force}
}

proc limiter::BelowDrive {option pairing curve voltage} {
    expr {[total $option $pairing $voltage] < [drive $curve $voltage]}
}

proc limiter::Describe {option} {
    dict with option {}
    return "[Plural $stack {stack device}], [Plural $segments segment] and [Plural $shunt {shunt finger}]"
}

proc limiter::Plural {count noun} {
    return "$count $noun[expr {$count == 1 ? {} : {s}}]"
}

# The input voltage at which a forced current is shared between the bridge PMOS array, source
# at the input and the rest at VOUT, and the RF limiter on that input.
proc limiter::input {option pairing output fingers force} {
    lassign [input_reach $option $pairing $output $fingers $force] voltage kind
    if {$kind ne "exact"} {
        error [format "limiter: %.4g A forced into an input with VOUT at %.4f V takes it above %.4g V, the top of the tables at %s" \
            $force $output $voltage [pairing_name $pairing]]
    }
    return $voltage
}

# as reach, for the forced input
proc limiter::input_reach {option pairing output fingers force} {
    lassign $pairing process temp
    lassign [stack_span $process $temp [dict get $option stack]] low high
    set high [expr {min($high, [tables::top pmos_stack $process $temp vsd], $output + [tables::top pmos_diode $process $temp vsd])}]
    if {$force <= [Shared $option $pairing $output $fingers $low]} {
        error [format "limiter: %.4g A forced into an input with VOUT at %.4f V is below what it draws at %.4g V, the foot of the tables at %s" \
            $force $output $low [pairing_name $pairing]]
    }
    if {[Shared $option $pairing $output $fingers $high] < $force} {
        return [list $high above]
    }
    return [list [Bisect $low $high [list limiter::BelowForce $option $pairing $output $fingers $force]] exact]
}

proc limiter::Shared {option pairing output fingers voltage} {
    lassign $pairing process temp
    set bridge [expr {$fingers * [tables::current pmos_diode $process $temp [list vsd [expr {$voltage - $output}]]]}]
    return [expr {$bridge + [total $option $pairing $voltage]}]
}

# stress bound

# The clamp bound at the top amplitude over the output held at a clamp. At the peak the source
# drives I through its resistance and the straps, the PMOS of one input and the NMOS of the
# other, Vs - I (Rs + Rw) - VP - VN = Vout, the NMOS gate at Vout + VP, as in the conduction
# relation. Solved at a grid of peak currents, from the current that leaves 1.0 V down to
# where the NMOS gate reaches the top of its table, and interpolated at the clamp. The bound is
# the rating less both drops.
proc limiter::stress_curve {config bridge process temp} {
    variable stressAmplitude
    variable stressPoints
    variable rating
    set amplitude $stressAmplitude
    set resistance [expr {[dict get $config source_resistance] + [dict get $bridge path_ohm]}]
    set np [dict get $bridge pmos_fingers]
    set nn [dict get $bridge nmos_fingers]
    set top [tables::top nmos_switch $process $temp vgs]
    set highest [expr {($amplitude - 1.0) / $resistance}]
    set outputs {}
    set bounds {}
    for {set k 0} {$k < $stressPoints} {incr k} {
        set peak [expr {$highest * ($stressPoints - $k) / double($stressPoints)}]
        set pmos [relations::pmos_drop $process $temp [expr {$peak / $np}]]
        set nmos 0.0
        for {set i 0} {$i < 20} {incr i} {
            set output [expr {$amplitude - $peak * $resistance - $pmos - $nmos}]
            set gate [expr {max($output, 0.0) + $pmos}]
            if {$gate > $top} break
            set next [relations::nmos_drop $process $temp $gate [expr {$peak / $nn}]]
            set moved [expr {abs($next - $nmos)}]
            set nmos $next
            if {$moved < 1e-7} break
        }
        if {$gate > $top} break
        set output [expr {$amplitude - $peak * $resistance - $pmos - $nmos}]
        set outputs [linsert $outputs 0 $output]
        set bounds [linsert $bounds 0 [expr {$rating - $pmos - $nmos}]]
    }
    if {[llength $outputs] < 2} {
        error "limiter: no stress curve at $process, $temp C, the NMOS gate leaves its table at the first point"
    }
    return [dict create outputs $outputs bounds $bounds]
}

proc limiter::bound {curve clamp} {
    variable stressAmplitude
    set outputs [dict get $curve outputs]
    set bounds [dict get $curve bounds]
    if {![number::finite $clamp] || $clamp > [lindex $outputs 0] || $clamp < [lindex $outputs end]} {
        error [format "limiter: a clamp of %s V lies outside the outputs of %.4g to %.4g V into which %.1f V of amplitude drives the stress curve" \
            $clamp [lindex $outputs end] [lindex $outputs 0] $stressAmplitude]
    }
    for {set k 1} {$k < [llength $outputs]} {incr k} {
        if {[lindex $outputs $k] <= $clamp} break
    }
    set upper [lindex $outputs $k-1]
    set lower [lindex $outputs $k]
    set t [expr {($upper - $clamp) / ($upper - $lower)}]
    return [expr {[lindex $bounds $k-1] + $t * ([lindex $bounds $k] - [lindex $bounds $k-1])}]
}

# The DC current that the bridge drives into an output at the top amplitude, as the conduction
# relation gives it for a load at that output. Solved at a grid of loads, from 90 % of the most
# that the source can deliver downwards until the NMOS gate leaves its table, as for the stress
# curve, and interpolated at an output.
proc limiter::drive_curve {config bridge process temp} {
    variable stressAmplitude
    variable stressPoints
    set operating [dict merge [sizing::operating $config] [list amplitude $stressAmplitude]]
    set highest [expr {0.9 * $stressAmplitude / ($relations::pi * [dict get $config source_resistance])}]
    set least 1e-5
    set outputs {}
    set loads {}
    for {set k $stressPoints} {$k >= 0} {incr k -1} {
        set load [expr {$least * pow($highest / $least, double($k) / $stressPoints)}]
        if {[catch {relations::bridge_at [dict set operating load $load] $bridge $process $temp} figures]} {
            if {[string match "*vgs * V is outside the table*" $figures]} break
            error $figures
        }
        set output [dict get $figures vout_v]
        if {![number::finite $output]} {
            error "limiter: the bridge at $stressAmplitude V gives no output for a load of $load A at $process, $temp C"
        }
        if {[llength $outputs] && $output <= [lindex $outputs 0]} {
            error "limiter: the output of the bridge at $stressAmplitude V does not fall with the load at $process, $temp C"
        }
        set outputs [linsert $outputs 0 $output]
        set loads [linsert $loads 0 $load]
    }
    if {[llength $outputs] < 2} {
        error "limiter: no drive curve at $process, $temp C, the NMOS gate leaves its table at the first point"
    }
    return [dict create outputs $outputs loads $loads]
}

# the current that the drive curve gives at an output, or an error outside it
proc limiter::drive {curve output} {
    set outputs [dict get $curve outputs]
    set loads [dict get $curve loads]
    if {![number::finite $output] || $output > [lindex $outputs 0] || $output < [lindex $outputs end]} {
        error [format "limiter: an output of %s V lies outside the drive curve, %.4g to %.4g V" \
            $output [lindex $outputs end] [lindex $outputs 0]]
    }
    for {set k 1} {$k < [llength $outputs]} {incr k} {
        if {[lindex $outputs $k] <= $output} break
    }
    set upper [lindex $outputs $k-1]
    set lower [lindex $outputs $k]
    set t [expr {($upper - $output) / ($upper - $lower)}]
    return [expr {exp(log([lindex $loads $k-1]) + $t * (log([lindex $loads $k]) - log([lindex $loads $k-1])))}]
}

# The output at which a DC limiter takes all that the bridge drives at the top amplitude and no
# load, as {voltage exact}, or as {top above} where the limiter takes less at the top of its
# tables or of the drive curve.
proc limiter::operating {option pairing curve} {
    lassign $pairing process temp
    lassign [stack_span $process $temp [dict get $option stack]] low high
    set outputs [dict get $curve outputs]
    set high [expr {min($high, [tables::top pmos_stack $process $temp vsd], [lindex $outputs 0])}]
    set low [expr {max($low, [lindex $outputs end])}]
    if {[total $option $pairing $low] >= [drive $curve $low]} {
        error [format "limiter: %s takes all that the bridge drives at %.4g V, the foot of the tables at %s" \
            [Describe $option] $low [pairing_name $pairing]]
    }
    if {[total $option $pairing $high] < [drive $curve $high]} {
        return [list $high above]
    }
    return [list [Bisect $low $high [list limiter::BelowDrive $option $pairing $curve]] exact]
}

# least and greatest

# The item of least value of a list of {value ...}, the first of equals.
proc limiter::least {items} {
    if {![llength $items]} {
        error "limiter: no margin to take the least of"
    }
    set found [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[lindex $item 0] < [lindex $found 0]} {
            set found $item
        }
    }
    return $found
}

proc limiter::greatest {items} {
    if {![llength $items]} {
        error "limiter: no option to take the greatest of"
    }
    set found [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[lindex $item 0] > [lindex $found 0]} {
            set found $item
        }
    }
    return $found
}

# window

# iclamp of the limits file, the same at every corner
proc limiter::iclamp {path} {
    set document [limits::read $path]
    set values {}
    foreach table [limits::tables $document corner $path] {
        if {![dict exists $table name]} {
            error "limiter: $path:[dict get $table @line]: a corner without name"
        }
        set name [dict get $table name]
        set params [limits::corner_params $document $name $path]
        if {![dict exists $params iclamp]} {
            error "limiter: $path: corner $name has no parameter iclamp"
        }
        set value [dict get $params iclamp]
        if {$value <= 0} {
            error "limiter: $path: corner $name gives iclamp $value, not a positive current"
        }
        dict set values $name $value
    }
    if {![dict size $values]} {
        error "limiter: $path has no corner"
    }
    set first [lindex [dict values $values] 0]
    dict for {name value} $values {
        if {$value != $first} {
            error "limiter: $path: iclamp is $value at $name but $first at [lindex [dict keys $values] 0]"
        }
    }
    return $first
}

# The normal output and input peak of the bridge at amplitude and full load, and the stress
# curve at the top amplitude, at each process and temperature.
proc limiter::bridge_figures {config bridge} {
    set operating [sizing::operating $config]
    set figures {}
    foreach process [corners::names process] {
        foreach temp $tables::temperatures {
            set normal [relations::bridge_at $operating $bridge $process $temp]
            set output [dict get $normal vout_v]
            dict set figures $process/$temp [dict create output_v $output \
                input_v [expr {$output + [dict get $normal pmos_v]}] \
                stress [stress_curve $config $bridge $process $temp] \
                drive [drive_curve $config $bridge $process $temp]]
        }
    }
    return $figures
}

proc limiter::options {} {
    variable stacks
    variable segmentCounts
    variable shunts
    set options {}
    foreach stack $stacks {
        foreach segments $segmentCounts {
            foreach shunt $shunts {
                lappend options [dict create stack $stack segments $segments shunt $shunt]
            }
        }
    }
    return $options
}

# Margins in volts of the DC limiter at each pairing, as {margin side pairing kind}: leakage
# is the voltage at its share of the load less the normal output, stress the clamp bound less
# the output at which the limiter takes all that the bridge drives at the top amplitude and no
# load. Where the current is not reached within the tables, the voltage lies above their top,
# and the margin is known only to lie above (leakage) or below (stress) the figure given. An
# output above the stress curve has a bound below the rating.
proc limiter::dc_margins {config figures option} {
    variable leakageShare
    variable rating
    set leakage [expr {$leakageShare * [dict get $config load]}]
    set margins {}
    foreach pairing [pairings] {
        lassign $pairing process temp
        set normal [dict get $figures $process/$temp]
        lassign [reach $option $pairing $leakage] voltage kind
        lappend margins [list [expr {$voltage - [dict get $normal output_v]}] leakage $pairing $kind]
        lassign [operating $option $pairing [dict get $normal drive]] clamp kind
        set stress [dict get $normal stress]
        if {$kind eq "above" || $clamp > [lindex [dict get $stress outputs] 0]} {
            lappend margins [list [expr {$rating - $clamp}] stress $pairing below]
        } else {
            lappend margins [list [expr {[bound $stress $clamp] - $clamp}] stress $pairing exact]
        }
    }
    return $margins
}

# Margins of an RF limiter: leakage at the normal input peak, and the rating less the input
# that the forced current leaves with VOUT at the DC clamp of the same pairing.
proc limiter::rf_margins {config figures clamps fingers option} {
    variable leakageShare
    variable rating
    set leakage [expr {$leakageShare * [dict get $config load]}]
    set force [Force $config]
    set margins {}
    foreach pairing [pairings] {
        lassign $pairing process temp
        set normal [dict get $figures $process/$temp]
        lassign [reach $option $pairing $leakage] voltage kind
        lappend margins [list [expr {$voltage - [dict get $normal input_v]}] leakage $pairing $kind]
        lassign [input_reach $option $pairing [dict get $clamps $pairing] $fingers $force] input kind
        lappend margins [list [expr {$rating - $input}] stress $pairing [expr {$kind eq "above" ? "below" : "exact"}]]
    }
    return $margins
}

# the current that the top amplitude drives through the source resistance into an input held at
# the rating
proc limiter::Force {config} {
    variable stressAmplitude
    variable rating
    return [expr {($stressAmplitude - $rating) / [dict get $config source_resistance]}]
}

# The least of a list of margins {margin side pairing kind}. It is exact where no margin known
# only from one side can be lower, below a figure where one known from above could be, and above
# a figure where every margin is known only from below.
proc limiter::least_margin {margins} {
    set below [lsearch -all -inline -index 3 $margins below]
    set exact [lsearch -all -inline -index 3 $margins exact]
    set above [lsearch -all -inline -index 3 $margins above]
    if {[llength $below]} {
        return [lreplace [least [concat $exact $below]] 3 3 below]
    }
    if {![llength $exact]} {
        return [least $above]
    }
    set found [least $exact]
    if {[llength $above] && [lindex [least $above] 0] < [lindex $found 0]} {
        lassign [least $above] margin side pairing
        error [format "limiter: the least margin cannot be told, the %s margin at %s lies beyond the tables, above %.3f V, under the least found, %.3f V" \
            $side [pairing_name $pairing] $margin [lindex $found 0]]
    }
    return $found
}

# The option of the greatest least margin over every pairing, or an error that names the side,
# the pairing and the margin of the best where none has a window. An option whose least margin
# is known only to lie below a figure is passed over where that figure is no greater than the
# best.
proc limiter::Search {label name margins} {
    set exact {}
    set bounded {}
    foreach option [options] {
        set all [{*}$margins $option]
        set worst [least_margin $all]
        set entry [list [lindex $worst 0] $option $worst $all]
        if {[lindex $worst 3] eq "exact"} {
            lappend exact $entry
        } else {
            lappend bounded $entry
        }
    }
    if {![llength $exact]} {
        error "limiter: no $label of $name has margins within the tables at every pairing"
    }
    lassign [greatest $exact] margin option worst all
    foreach entry $bounded {
        if {[lindex $entry 0] > $margin} {
            lassign [lindex $entry 2] other side pairing
            error [format "limiter: the %s of %s cannot be chosen, %s lies beyond the tables at %s, with a %s margin below %.3f V, above the best, %.3f V" \
                $label $name [Describe [lindex $entry 1]] [pairing_name $pairing] $side $other $margin]
        }
    }
    if {$margin < 0} {
        lassign $worst - side pairing
        error [format "limiter: %s has no window for its %s: none of %d options fits, the best, %s, fails on the %s side at %s, its least margin %.3f V" \
            $name $label [expr {[llength $exact] + [llength $bounded]}] [Describe $option] $side [pairing_name $pairing] $margin]
    }
    set sides {}
    foreach side {leakage stress} {
        dict set sides $side [least_margin [lsearch -all -inline -index 1 $all $side]]
    }
    return [dict create option $option margin $margin worst $worst sides $sides]
}

# The limiters of a configuration for its bridge {pmos_fingers nmos_fingers path_ohm}: the DC
# limiter, then the pair of RF limiters with VOUT at the DC clamp of each pairing.
proc limiter::choose {config bridge iclamp} {
    set name [dict get $config name]
    set figures [bridge_figures $config $bridge]
    set dc [Search "DC limiter" $name [list limiter::dc_margins $config $figures]]
    set clamps {}
    foreach pairing [pairings] {
        dict set clamps $pairing [voltage [dict get $dc option] $pairing $iclamp]
    }
    set rf [Search "RF limiters" $name \
        [list limiter::rf_margins $config $figures $clamps [dict get $bridge pmos_fingers]]]
    return [dict create dc $dc rf $rf figures $figures clamps $clamps iclamp $iclamp]
}

# Per-corner figures of a choice: clamp, knee and clamp bound of the DC limiter, the leakage of
# each limiter at the normal output or input peak, and the input under the forced current.
proc limiter::corner_figures {config bridge choice corner} {
    variable kneeCurrent
    variable rating
    variable stressAmplitude
    set pairing [corner $corner]
    lassign $pairing process temp
    set normal [dict get $choice figures $process/$temp]
    set dc [dict get $choice dc option]
    set rf [dict get $choice rf option]
    set clamp [voltage $dc $pairing [dict get $choice iclamp]]
    lassign [operating $dc $pairing [dict get $normal drive]] limit kind
    if {$kind ne "exact"} {
        error [format "limiter: the output at %.1f V and no load lies above %.4g V, the top of the tables at %s" \
            $stressAmplitude $limit [pairing_name $pairing]]
    }
    set bound [bound [dict get $normal stress] $limit]
    return [dict create clamp_v $clamp knee_v [voltage $dc $pairing $kneeCurrent] \
        limit_v $limit bound_v $bound stress_v [expr {$limit + $rating - $bound}] \
        output_v [dict get $normal output_v] input_v [dict get $normal input_v] \
        dc_leakage_a [total $dc $pairing [dict get $normal output_v]] \
        rf_leakage_a [total $rf $pairing [dict get $normal input_v]] \
        forced_v [input $rf $pairing $clamp [dict get $bridge pmos_fingers] [Force $config]]]
}

# The leakage of the limiters of a size table added to the losses of the figures at a corner.
# The DC limiter draws its current at the normal output all the time. An RF limiter sees its
# input near the peak only while its side conducts, so it is taken at the input peak over the
# conduction window, (pi - 2a) / 2pi of the period.
proc limiter::leakage {figures limiters corner} {
    set pairing [corner $corner]
    set output [dict get $figures vout_v]
    set input [expr {$output + [dict get $figures pmos_v]}]
    set share [expr {($relations::pi - 2 * [dict get $figures angle_rad]) / (2 * $relations::pi)}]
    set dc [total [dict get $limiters dc] $pairing $output]
    set rf 0.0
    foreach name {rfp rfn} {
        set rf [expr {$rf + [total [dict get $limiters $name] $pairing $input]}]
    }
    set loss [expr {$dc * $output + $rf * $input * $share}]
    set total [expr {[dict get $figures loss_w] + $loss}]
    set outputPower [dict get $figures output_w]
    dict set figures limiter_dc_a $dc
    dict set figures limiter_rf_a [expr {$rf / 2}]
    dict set figures limiter_loss_w $loss
    dict set figures loss_w $total
    dict set figures pce_pct [expr {$outputPower > 0 ? 100 * $outputPower / ($outputPower + $total) : 0.0}]
    return $figures
}

# the clamp at iclamp and the knee of a DC limiter {stack segments shunt} at a named corner
proc limiter::clamp {option corner iclamp} {
    variable kneeCurrent
    set pairing [corner $corner]
    return [dict create vout_v [voltage $option $pairing $iclamp] vknee_v [voltage $option $pairing $kneeCurrent]]
}

# The clamp and knee that the clamp bench measures, predicted for the DC limiter of a size table
# at a named corner, with iclamp from a limits file.
proc limiter::clamp_figures {sizesPath corner limitsPath} {
    set table [sizes::load $sizesPath]
    if {![dict exists $table limiter]} {
        error "limiter: $sizesPath holds no limiter"
    }
    return [clamp [dict get $table limiter dc] $corner [iclamp $limitsPath]]
}

# the lines of the report on the limiters
proc limiter::report {config bridge choice} {
    variable reported
    variable leakageShare
    variable kneeCurrent
    variable stressAmplitude
    set lines [list "Limiters"]
    foreach {label key} {"DC limiter" dc "RF limiters on RFP and RFN" rf} {
        set option [dict get $choice $key option]
        lappend lines [format "  %s: %s, %.2f kohm at typ" $label [Describe $option] \
            [expr {[dict get $option segments] * [segment_ohm typ] / 1e3}]]
    }
    lappend lines [format "  clamp at %s, knee at %s, limit and stress at %.1f V and no load, leakage within %s, %s forced into an input" \
        [config::engineering [dict get $choice iclamp] A] [config::engineering $kneeCurrent A] $stressAmplitude \
        [config::engineering [expr {$leakageShare * [dict get $config load]}] A] [config::engineering [Force $config] A]]
    lappend lines [format "  %-12s %8s %8s %8s %8s %8s %8s %10s %8s %10s %8s" corner clamp_v knee_v limit_v bound_v \
        stress_v vout_v dc_leak_ua vin_v rf_leak_ua forced_v]
    foreach corner $reported {
        set figures [corner_figures $config $bridge $choice $corner]
        lappend lines [format "  %-12s %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %10.4f %8.4f %10.4f %8.4f" $corner \
            [dict get $figures clamp_v] [dict get $figures knee_v] [dict get $figures limit_v] \
            [dict get $figures bound_v] [dict get $figures stress_v] \
            [dict get $figures output_v] [expr {1e6 * [dict get $figures dc_leakage_a]}] \
            [dict get $figures input_v] [expr {1e6 * [dict get $figures rf_leakage_a]}] [dict get $figures forced_v]]
    }
    lappend lines "  least margins over [llength [pairings]] pairings of process, temperature and passives"
    foreach {label key} {DC dc RF rf} {
        foreach side {leakage stress} {
            lassign [dict get $choice $key sides $side] margin - pairing kind
            set relation [dict get {exact "" below "< " above "> "} $kind]
            lappend lines [format "    %s %-8s %s%.3f V at %s" $label $side $relation $margin [pairing_name $pairing]]
        }
    }
    return $lines
}

# size table

proc limiter::blocks {choice} {
    variable limiters
    set lines {}
    dict for {name entry} $limiters {
        set option [dict get $choice [expr {$name eq "dc" ? "dc" : "rf"}] option]
        lappend lines "" "limiter $name \{"
        lappend lines [format "    %-9s %s" high [dict get $sizes::limiters $name]]
        foreach field {stack segments shunt} {
            lappend lines [format "    %-9s %s" $field [dict get $option $field]]
        }
        lappend lines "\}"
    }
    return "[join $lines \n]\n"
}

# netlist

# Instance lines of the three limiters of a size table, the shunt fingers of the bridge PMOS's
# width and length. Nets and instances take the prefixes of each limiter, and the stack runs
# from HIGH down to GATE.
proc limiter::netlist_lines {table} {
    variable limiters
    set pmos [dict get $table transistor pmos_diode]
    set segment [segment]
    set lines {}
    dict for {name entry} $limiters {
        set sizes [dict get $table limiter $name]
        set high [dict get $sizes high]
        set net [dict get $entry nets]
        set instance [dict get $entry instances]
        set stack [dict get $sizes stack]
        set segments [dict get $sizes segments]

        set above $high
        for {set k 1} {$k <= $stack} {incr k} {
            set below [expr {$k == $stack ? "${net}gate" : "${net}stack$k"}]
            lappend lines [Device ${instance}ST$k $below $below $above $above stack]
            set above $below
        }
        lappend lines [Device ${instance}MR ${net}gate ${net}gate VSS VSS mirror]
        lappend lines [Device ${instance}SN ${net}shunt ${net}gate VSS VSS sense]

        set above $high
        for {set k 1} {$k <= $segments} {incr k} {
            set below [expr {$k == $segments ? "${net}shunt" : "${net}r$k"}]
            lappend lines [format "%sR%d %s %s VSS %s w=%su l=%su b=0" $instance $k $above $below \
                [dict get $segment model] [Number [dict get $segment width]] [Number [dict get $segment length]]]
            set above $below
        }
        lappend lines [format "%sSH VSS %sshunt %s %s %s w=%su l=%su ng=1 m=%d" $instance $net $high $high \
            [dict get $pmos model] [Number [dict get $pmos width]] [Number [dict get $pmos length]] [dict get $sizes shunt]]
    }
    return $lines
}

proc limiter::Device {instance drain gate source bulk role} {
    variable devices
    set size [tables::size [dict get $devices $role]]
    return [format "%s %s %s %s %s %s w=%su l=%su ng=1" $instance $drain $gate $source $bulk \
        [dict get $size model] [Number [dict get $size width]] [Number [dict get $size length]]]
}

proc limiter::Number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}
