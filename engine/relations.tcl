source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval relations {
    variable pi [expr {acos(-1)}]

    # the corners that the engine predicts, as process and temperature of the device tables
    variable corners {tt {tt 27} ss_cold {ss -40} ff_hot {ff 85}}

    # points of the integrals over a conduction window and over the settling ramp
    variable windowPoints 64
    variable rampPoints 48

    # finger currents of the cached PMOS drop curve, a log grid from 10 nA to 4 mA
    variable dropGrid {}
    variable dropCache {}

    # switching delay as a share of the carrier period
    variable delayShare 0.05
}

proc relations::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "relations: unknown corner '$name', expected one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# mean load current of a full-wave bridge at conduction angle a
proc relations::load_current {amplitude resistance angle} {
    variable pi
    return [expr {$amplitude / ($pi * $resistance) * (2 * cos($angle) - ($pi - 2 * $angle) * sin($angle))}]
}

# The conduction angle at which the bridge delivers the load current. The mean current falls
# from 2 Vs / (pi Rs) at a = 0 to nothing at pi / 2, so a load above the first has no angle.
proc relations::angle {amplitude resistance load} {
    variable pi
    set most [load_current $amplitude $resistance 0.0]
    if {$load <= 0 || $load >= $most} {
        error [format "relations: a load of %.4g A is outside what %.4g V behind %.4g ohm can deliver, below %.4g A" \
            $load $amplitude $resistance $most]
    }
    set low 0.0
    set high [expr {$pi / 2}]
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[load_current $amplitude $resistance $middle] > $load} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

proc relations::peak_current {amplitude resistance angle} {
    return [expr {$amplitude * (1 - sin($angle)) / $resistance}]
}

# RMS current of one device over a whole period
proc relations::rms_current {amplitude resistance angle} {
    variable pi
    set a $angle
    set square [expr {pow($amplitude / $resistance, 2) / (2 * $pi) * \
        (($pi - 2 * $a) * (0.5 + pow(sin($a), 2)) - 3 * sin($a) * cos($a))}]
    return [expr {sqrt(max($square, 0.0))}]
}

# ideal bound, largest load and smallest amplitude, with no drop in the path
proc relations::bounds {amplitude resistance load target} {
    variable pi
    set bound [Bound $amplitude $resistance $load]
    set largest 0.0
    if {$target < $amplitude} {
        set largest [load_current $amplitude $resistance [expr {asin($target / $amplitude)}]]
    }

    # the amplitude at which the ideal bound reaches the target, bracketed by doubling
    set low $target
    set high [expr {2 * $target + $pi * $resistance * $load}]
    while {[Bound $high $resistance $load] < $target} {
        set high [expr {2 * $high}]
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[Bound $middle $resistance $load] >= $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [dict create ideal_bound_v $bound largest_load_a $largest smallest_amplitude_v $high]
}

# the ideal output at an amplitude, nothing where the amplitude cannot carry the load
proc relations::Bound {amplitude resistance load} {
    if {$load >= [load_current $amplitude $resistance 0.0]} {
        return 0.0
    }
    return [expr {$amplitude * sin([angle $amplitude $resistance $load])}]
}

# forward drop of one PMOS finger, from a log-spaced curve cached for each corner
proc relations::pmos_drop {process temp current} {
    variable dropGrid
    variable dropCache
    if {![llength $dropGrid]} {
        for {set k 0} {$k <= 60} {incr k} {
            lappend dropGrid [expr {1e-8 * pow(4e5, $k / 60.0)}]
        }
    }
    set key $process/$temp
    if {![dict exists $dropCache $key]} {
        set curve {}
        foreach point $dropGrid {
            if {[catch {tables::drop pmos_diode $process $temp $point} drop]} {
                lappend curve ""
            } else {
                lappend curve $drop
            }
        }
        dict set dropCache $key $curve
    }
    set curve [dict get $dropCache $key]

    # below the table's forward range the lowest forward drop stands in, as the current is small
    if {$current <= [lindex $dropGrid 0]} {
        set current [lindex $dropGrid 0]
    }
    set position [expr {log($current / [lindex $dropGrid 0]) / log(4e5) * 60}]
    if {$position > 60} {
        error [format "relations: a PMOS finger current of %.4g A is beyond the drop curve at %s, %s C" $current $process $temp]
    }
    set i [expr {min(int(floor($position)), 59)}]
    set low [lindex $curve $i]
    set high [lindex $curve $i+1]
    if {$low eq "" || $high eq ""} {
        set first [lsearch -not -exact $curve ""]
        if {$first < 0 || $i + 1 < $first} {
            if {$first < 0} {
                error "relations: no forward drop of pmos_diode at $process, $temp C"
            }
            return [lindex $curve $first]
        }
        error [format "relations: no forward drop of pmos_diode at %.4g A, %s, %s C" $current $process $temp]
    }
    return [expr {$low + ($high - $low) * ($position - $i)}]
}

# The drop of one conducting NMOS finger, drain below its grounded source, at a gate drive
# above ground. The channel and the drain junction both carry the current, as in the table.
proc relations::nmos_drop {process temp gate current} {
    set point [list vgs $gate vds -1.0]
    set most [expr {-[tables::current nmos_switch $process $temp $point]}]
    if {$current > $most} {
        error [format "relations: an NMOS finger carries at most %.4g A at a drop of 1 V and %.3f V of gate drive at %s, %s C, not %.4g A" \
            $most $gate $process $temp $current]
    }

    # regula falsi with the Illinois step on the bracket from no drop to 1 V
    set low 0.0
    set lowError [expr {-$current}]
    set high 1.0
    set highError [expr {$most - $current}]
    set side 0
    for {set i 0} {$i < 60} {incr i} {
        set drop [expr {$low - $lowError * ($high - $low) / ($highError - $lowError)}]
        set error [expr {-[tables::current nmos_switch $process $temp [list vgs $gate vds -$drop]] - $current}]
        if {abs($error) <= 1e-6 * $current || $high - $low < 1e-9} {
            return $drop
        }
        if {$error < 0} {
            set low $drop
            set lowError $error
            if {$side < 0} {
                set highError [expr {$highError / 2}]
            }
            set side -1
        } else {
            set high $drop
            set highError $error
            if {$side > 0} {
                set lowError [expr {$lowError / 2}]
            }
            set side 1
        }
    }
    return $drop
}

# The conduction path at a conduction angle: the PMOS drop of one array and the on-resistance
# of the other array's NMOS at the peak current, with the opposite input near its peak as the
# gate drive. The peak current depends on the on-resistance, so the two are iterated.
proc relations::path {process temp pmosFingers nmosFingers straps amplitude resistance angle output} {
    set total [expr {$resistance + $straps}]
    for {set i 0} {$i < 20} {incr i} {
        set peak [peak_current $amplitude $total $angle]
        set pmos [pmos_drop $process $temp [expr {$peak / $pmosFingers}]]
        set gate [expr {max($output, 0.0) + $pmos}]
        set nmos [nmos_drop $process $temp $gate [expr {$peak / $nmosFingers}]]
        set next [expr {$resistance + $nmos / $peak + $straps}]
        set moved [expr {abs($next - $total)}]
        set total $next
        if {$moved < 1e-6 * $total} break
    }
    return [dict create pmos_v $pmos gate_v $gate nmos_ohm [expr {$nmos / $peak}] resistance_ohm $total \
        peak_a [peak_current $amplitude $total $angle]]
}

# The bridge at one corner. The NMOS on-resistance and the straps carry the current in series
# with the source, so they join its resistance, and the PMOS drop stands in the relation as Vd.
# Both are taken at the peak current, which depends on the angle, and the NMOS gate drive
# depends on the output, so the three are iterated from the ideal bridge.
proc relations::bridge {operating sizes corner} {
    return [bridge_at $operating $sizes {*}[corner $corner]]
}

# the bridge at a process and temperature of the device tables
proc relations::bridge_at {operating sizes process temp} {
    variable pi
    dict with operating {}
    set np [dict get $sizes pmos_fingers]
    set nn [dict get $sizes nmos_fingers]
    set straps [dict get $sizes path_ohm]

    set total $resistance
    set output [expr {$amplitude * sin([angle $amplitude $resistance $load])}]
    for {set i 0} {$i < 40} {incr i} {
        set a [angle $amplitude $total $load]
        set peak [peak_current $amplitude $total $a]
        set pmos [pmos_drop $process $temp [expr {$peak / $np}]]
        set gate [expr {max($output, 0.0) + $pmos}]
        set nmos [nmos_drop $process $temp $gate [expr {$peak / $nn}]]
        set nmosResistance [expr {$nmos / $peak}]
        set total [expr {$resistance + $nmosResistance + $straps}]
        set next [expr {$amplitude * sin([angle $amplitude $total $load]) - $pmos}]
        set moved [expr {abs($next - $output)}]
        set output $next
        if {$moved < 1e-5} break
    }
    set a [angle $amplitude $total $load]
    set peak [expr {$amplitude * (1 - sin($a)) / $total}]
    set rms [rms_current $amplitude $total $a]
    set drops [dict create pmos_v $pmos nmos_v [expr {$nmosResistance * $peak}] \
        strap_v [expr {$straps * $peak}] gate_v $gate drop_v $pmos]

    # losses
    set pmosLoss [pmos_loss $process $temp $np $amplitude $total $a]
    set nmosLoss [expr {2 * $nmosResistance * $rms * $rms}]
    set strapLoss [expr {2 * $straps * $rms * $rms}]
    set leakage [expr {$np * abs([tables::current pmos_diode $process $temp [list vsd [expr {-max($output, 0.0)}]]])}]
    set leakageLoss [expr {$leakage * max($output, 0.0)}]
    set outputPower [expr {$output * $load}]
    set loss [expr {$pmosLoss + $nmosLoss + $strapLoss + $leakageLoss}]
    set efficiency [expr {$outputPower > 0 ? 100 * $outputPower / ($outputPower + $loss) : 0.0}]

    return [dict merge $drops [dict create angle_rad $a peak_a $peak rms_a $rms \
        ideal_v [expr {$amplitude * sin([angle $amplitude $resistance $load])}] resistance_ohm $total \
        vout_v $output nmos_ohm $nmosResistance pmos_loss_w $pmosLoss nmos_loss_w $nmosLoss \
        strap_loss_w $strapLoss leakage_a $leakage leakage_loss_w $leakageLoss \
        output_w $outputPower loss_w $loss pce_pct $efficiency]]
}

# PMOS conduction loss of both arrays over a period, the finger drop taken at the current of
# each instant of the window
proc relations::pmos_loss {process temp fingers amplitude resistance angle} {
    variable pi
    variable windowPoints
    set a $angle
    set step [expr {($pi - 2 * $a) / $windowPoints}]
    set sum 0.0
    for {set k 0} {$k < $windowPoints} {incr k} {
        set theta [expr {$a + ($k + 0.5) * $step}]
        set current [expr {$amplitude / $resistance * (sin($theta) - sin($a))}]
        set sum [expr {$sum + [pmos_drop $process $temp [expr {$current / $fingers}]] * $current}]
    }
    return [expr {2 * $sum * $step / (2 * $pi)}]
}

# Peak-to-peak ripple: the charge that the load draws beyond the bridge current between the
# instants where the falling and the next rising current cross the load current.
proc relations::ripple {amplitude resistance load angle carrier reservoir} {
    variable pi
    variable windowPoints
    set level [expr {sin($angle) + $load * $resistance / $amplitude}]
    if {$level >= 1} {
        return 0.0
    }
    set rise [expr {asin($level)}]
    set start [expr {$pi - $rise}]
    set stop [expr {$pi + $rise}]
    set points [expr {4 * $windowPoints}]
    set step [expr {($stop - $start) / $points}]
    set deficit 0.0
    for {set k 0} {$k < $points} {incr k} {
        set theta [expr {$start + ($k + 0.5) * $step}]
        set phase [expr {fmod($theta, $pi)}]
        set current 0.0
        if {$phase > $angle && $phase < $pi - $angle} {
            set current [expr {$amplitude / $resistance * (sin($phase) - sin($angle))}]
        }
        set deficit [expr {$deficit + ($load - $current) * $step}]
    }
    return [expr {$deficit / (2 * $pi * $carrier) / $reservoir}]
}

# The mean current that the bridge drives into an output held at a voltage, with no load.
# The output rises with the angle, since the source voltage rises and the peak current and
# the drops fall, so the angle is found by bisection.
proc relations::bridge_current {operating sizes corner output} {
    variable pi
    lassign [corner $corner] process temp
    dict with operating {}
    set np [dict get $sizes pmos_fingers]
    set nn [dict get $sizes nmos_fingers]
    set straps [dict get $sizes path_ohm]
    set low 0.0
    set high [expr {$pi / 2}]
    for {set i 0} {$i < 32} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set path [path $process $temp $np $nn $straps $amplitude $resistance $middle $output]
        if {$amplitude * sin($middle) - [dict get $path pmos_v] < $output} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set path [path $process $temp $np $nn $straps $amplitude $resistance $low $output]
    return [load_current $amplitude [dict get $path resistance_ohm] $low]
}

# Time from rest to 90 % of the final output, integrating C dV / (I(V) - Iout) with the
# midpoint rule. current is a command prefix that gives I(V).
proc relations::settle {reservoir load current final} {
    variable rampPoints
    set top [expr {0.9 * $final}]
    set step [expr {$top / $rampPoints}]
    set time 0.0
    for {set k 0} {$k < $rampPoints} {incr k} {
        set voltage [expr {($k + 0.5) * $step}]
        set net [expr {[{*}$current $voltage] - $load}]
        if {$net <= 0} {
            error [format "relations: the output stalls at %.4g V, short of 90 %% of %.4g V" $voltage $final]
        }
        set time [expr {$time + $reservoir * $step / $net}]
    }
    return $time
}

# Equation (3) of "Development of Power Recovery Circuit for Bio-Implantable Stimulator" with
# the natural logarithm: the least W/L that switches a load within a delay.
proc relations::switch_ratio {load delay transconductance supply threshold} {
    set overdrive [expr {$supply - $threshold}]
    if {$overdrive <= 0} {
        error "relations: a supply of $supply V does not exceed the threshold of $threshold V"
    }
    return [expr {$load / ($delay * $transconductance * $overdrive) * \
        (2 * $threshold / $overdrive + log(4 * $overdrive / $supply - 1))}]
}

# Threshold and mu Cox of one NMOS finger, from two saturated points of its table. The points
# sit near the threshold, because higher up the hv device's current grows almost linearly.
proc relations::nmos_square_law {process temp width length} {
    set vds 3.0
    set first 1.0
    set second 1.5
    set a [expr {sqrt([tables::current nmos_switch $process $temp [list vgs $first vds $vds]])}]
    set b [expr {sqrt([tables::current nmos_switch $process $temp [list vgs $second vds $vds]])}]
    set slope [expr {($b - $a) / ($second - $first)}]
    set threshold [expr {$first - $a / $slope}]
    set transconductance [expr {2 * $slope * $slope * $length / $width}]
    return [list $threshold $transconductance]
}

# every figure at one corner
proc relations::predict {operating sizes corner} {
    set figures [bridge $operating $sizes $corner]
    dict with operating {}
    dict set figures ripple_mv [expr {1e3 * [ripple $amplitude [dict get $figures resistance_ohm] $load \
        [dict get $figures angle_rad] $carrier $reservoir]}]
    set t90 [settle $reservoir $load \
        [list relations::bridge_current $operating $sizes $corner] [dict get $figures vout_v]]
    dict set figures t90_us [expr {1e6 * $t90}]
    return $figures
}
