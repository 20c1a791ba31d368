package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine relations.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set pi [expr {acos(-1)}]

# by hand: at a = pi/6, 3.0 V / (pi 200 ohm) (2 cos a - (pi - 2a) sin a) = 4.7746 mA x 0.68485 = 3.2699 mA
test relations-1.1 {the load current at 30 degrees} -body {
    near [relations::load_current 3.0 200.0 [expr {$pi / 6}]] 3.2699e-3 1e-3
} -result 1

# by hand: a = 0.692 rad (39.6 degrees) carries 2 mA, and 3.0 V sin a = 1.91 V
test relations-1.2 {the conduction angle and the ideal bound of implant-6m78} -body {
    set a [relations::angle 3.0 200.0 2e-3]
    list [near $a 0.692 3e-3] [near [expr {3.0 * sin($a)}] 1.91 3e-3] \
        [near [dict get [relations::bounds 3.0 200.0 2e-3 2.0] ideal_bound_v] 1.91 3e-3]
} -result {1 1 1}

# by hand: 3.0 V sin a = 2.0 V gives a = 0.7297 rad and 4.7746 mA x 0.36925 = 1.763 mA
test relations-1.3 {the largest load that 2.0 V allows from 3.0 V behind 200 ohm} -body {
    near [dict get [relations::bounds 3.0 200.0 2e-3 2.0] largest_load_a] 1.763e-3 2e-3
} -result 1

test relations-1.4 {the smallest amplitude for the load gives the target as its ideal bound} -body {
    set amplitude [dict get [relations::bounds 3.0 200.0 2e-3 2.0] smallest_amplitude_v]
    list [expr {$amplitude > 3.0}] [near [expr {$amplitude * sin([relations::angle $amplitude 200.0 2e-3])}] 2.0 1e-6]
} -result {1 1}

test relations-1.5 {a load beyond 2 Vs / (pi Rs) has no conduction angle} -body {
    relations::angle 3.0 200.0 10e-3
} -returnCodes error -match glob -result {relations: a load of 0.01 A is outside what 3 V behind 200 ohm can deliver, below 0.009549* A}

test relations-1.6 {the peak current of implant-6m78, 5.43 mA} -body {
    near [relations::peak_current 3.0 200.0 [relations::angle 3.0 200.0 2e-3]] 5.43e-3 3e-3
} -result 1

# Ripple by hand in closed form: the deficit from the crossing at theta0 back to a on each side
# and the whole gap of 2a between the windows, over omega C.
test relations-2.1 {the ripple of implant-6m78 against its closed form} -body {
    set a [relations::angle 3.0 200.0 2e-3]
    set peakScale [expr {3.0 / 200.0}]
    set theta0 [expr {asin(sin($a) + 2e-3 / $peakScale)}]
    set side [expr {2e-3 * ($theta0 - $a) - $peakScale * ((cos($a) - cos($theta0)) - sin($a) * ($theta0 - $a))}]
    set hand [expr {(2 * $side + 2e-3 * 2 * $a) / (2 * $pi * 6.78e6 * 20e-9)}]
    list [format %.3f [expr {1e3 * $hand}]] [near [relations::ripple 3.0 200.0 2e-3 $a 6.78e6 20e-9] $hand 5e-3]
} -result {3.677 1}

test relations-2.2 {the ripple scales inversely with the reservoir} -body {
    set a [relations::angle 3.0 200.0 2e-3]
    near [expr {[relations::ripple 3.0 200.0 2e-3 $a 6.78e6 20e-9] / [relations::ripple 3.0 200.0 2e-3 $a 6.78e6 40e-9]}] 2.0 1e-9
} -result 1

# A linear source (V0 - V) / R less a load charges C to 90 % of V0 - R Iout in R C ln 10.
proc linear {v0 resistance voltage} {
    expr {($v0 - $voltage) / $resistance}
}

test relations-3.1 {t90 of a linear source against R C ln 10} -body {
    set final [expr {2.0 - 100.0 * 1e-3}]
    set t90 [relations::settle 20e-9 1e-3 [list linear 2.0 100.0] $final]
    list [format %.3f [expr {1e6 * 100.0 * 20e-9 * log(10)}]] [near $t90 [expr {100.0 * 20e-9 * log(10)}] 5e-3]
} -result {4.605 1}

test relations-3.2 {an output that stalls short of 90 % fails} -body {
    relations::settle 20e-9 1e-3 [list linear 1.0 100.0] 1.5
} -returnCodes error -match glob -result {relations: the output stalls at * V, short of 90 % of 1.5 V}

# Equation (3) by hand: 10 pF / (7.37 ns x 100 uA/V2 x 1.2 V) = 11.307, times
# 2 x 0.7 / 1.2 + ln(4 x 1.2 / 1.9 - 1) = 1.1667 + 0.4229, gives W/L = 17.97.
test relations-4.1 {the switching-delay relation at one point} -body {
    near [relations::switch_ratio 10e-12 7.37e-9 100e-6 1.9 0.7] 17.97 2e-3
} -result 1

test relations-4.2 {a supply below the threshold is refused} -body {
    relations::switch_ratio 10e-12 7.37e-9 100e-6 0.6 0.7
} -returnCodes error -result {relations: a supply of 0.6 V does not exceed the threshold of 0.7 V}

test relations-4.3 {the threshold and mu Cox of the NMOS finger are those of an hv device} -body {
    lassign [relations::nmos_square_law tt 27 10e-6 0.45e-6] threshold transconductance
    list [expr {$threshold > 0.3 && $threshold < 1.2}] [expr {$transconductance > 10e-6 && $transconductance < 500e-6}]
} -result {1 1}

# device drops
test relations-5.1 {the PMOS drop at 54.3 uA a finger at tt, from the table} -body {
    set drop [relations::pmos_drop tt 27 54.3e-6]
    list [near $drop [tables::drop pmos_diode tt 27 54.3e-6] 2e-3] [near $drop 0.627 0.01]
} -result {1 1}

test relations-5.2 {the NMOS drop carries the asked current at its gate drive} -body {
    set drop [relations::nmos_drop ss -40 1.86 200e-6]
    near [expr {-[tables::current nmos_switch ss -40 [list vgs 1.86 vds -$drop]]}] 200e-6 1e-5
} -result 1

test relations-5.3 {an NMOS current beyond the table's 1 V of drop is refused} -body {
    relations::nmos_drop tt 27 0.6 1.0
} -returnCodes error -match glob -result {relations: an NMOS finger carries at most * A at a drop of 1 V*}

test relations-5.4 {an unknown corner is refused} -body {
    relations::corner sf_hot
} -returnCodes error -result {relations: unknown corner 'sf_hot', expected one of tt, ss_cold, ff_hot}

# The bridge: the output lies below the ideal bound by at least the PMOS drop, and more
# fingers raise both output and efficiency.
set implant {amplitude 3.0 resistance 200.0 load 2e-3 carrier 6.78e6 reservoir 20e-9}
test relations-6.1 {the bridge of implant-6m78 at ss_cold lies below its bound by its drops} -body {
    set figures [relations::bridge $implant {pmos_fingers 100 nmos_fingers 25 path_ohm 1.5} ss_cold]
    list [expr {[dict get $figures vout_v] < 1.91 - [dict get $figures pmos_v]}] \
        [near [dict get $figures output_w] [expr {[dict get $figures vout_v] * 2e-3}] 1e-9] \
        [near [dict get $figures pce_pct] [expr {100 * [dict get $figures output_w] / ([dict get $figures output_w] + [dict get $figures loss_w])}] 1e-9]
} -result {1 1 1}

test relations-6.2 {four times the fingers raise the output and the efficiency} -body {
    set small [relations::bridge $implant {pmos_fingers 100 nmos_fingers 25 path_ohm 1.5} ss_cold]
    set large [relations::bridge $implant {pmos_fingers 400 nmos_fingers 100 path_ohm 1.5} ss_cold]
    list [expr {[dict get $large vout_v] > [dict get $small vout_v]}] [expr {[dict get $large pce_pct] > [dict get $small pce_pct]}]
} -result {1 1}

# the plan's figure for tag-13m56: each ohm in the conduction path costs about 1.4 mV
test relations-6.3 {each ohm of strap costs the output of tag-13m56 about 1.4 mV} -body {
    set tag {amplitude 3.0 resistance 200.0 load 0.5e-3 carrier 13.56e6 reservoir 20e-9}
    set none [relations::bridge $tag {pmos_fingers 350 nmos_fingers 70 path_ohm 0.0} ss_cold]
    set two [relations::bridge $tag {pmos_fingers 350 nmos_fingers 70 path_ohm 2.0} ss_cold]
    set cost [expr {([dict get $none vout_v] - [dict get $two vout_v]) / 2.0}]
    list [format %.1f [expr {1e3 * $cost}]] [expr {$cost > 0.7e-3 && $cost < 2.8e-3}]
} -result {1.4 1}

test relations-6.4 {the bridge current at its own output is the load} -body {
    set sizes {pmos_fingers 100 nmos_fingers 25 path_ohm 1.5}
    set figures [relations::bridge $implant $sizes tt]
    near [relations::bridge_current $implant $sizes tt [dict get $figures vout_v]] 2e-3 2e-3
} -result 1

cleanupTests
