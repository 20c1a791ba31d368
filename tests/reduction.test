package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks reduction.tcl]
set cases [file join $root tests cases reduction]

set full {vout_v 1.23482 pce_pct 63.6301 ripple_mv 3.453}

proc verdict {reduced} {
    global full
    dict get [reduction::compare $reduced $full] verdict
}

proc shifted {name amount} {
    global full
    set figures $full
    dict set figures $name [expr {[dict get $full $name] + $amount}]
    return $figures
}

# limits
test reduction-1.1 {figures equal to the full netlist's pass} -body {
    verdict $full
} -result PASS

test reduction-1.2 {vout_v 1.9 mV above or below passes, 2.1 mV fails} -body {
    lmap amount {1.9e-3 -1.9e-3 2.1e-3 -2.1e-3} {verdict [shifted vout_v $amount]}
} -result {PASS PASS FAIL FAIL}

test reduction-1.3 {pce_pct 0.29 points either way passes, 0.31 fails} -body {
    lmap amount {0.29 -0.29 0.31 -0.31} {verdict [shifted pce_pct $amount]}
} -result {PASS PASS FAIL FAIL}

test reduction-1.4 {ripple_mv 9.9 % either way passes, 10.1 % fails} -body {
    lmap factor {0.099 -0.099 0.101 -0.101} {verdict [shifted ripple_mv [expr {$factor * 3.453}]]}
} -result {PASS PASS FAIL FAIL}

test reduction-1.5 {the table gives both figures and the signed difference} -body {
    lindex [dict get [reduction::compare [shifted vout_v -1e-3] $full] lines] 1
} -match regexp -result {^vout_v +1\.23382 +1\.23482 +-0\.001 +0\.002  pass$}

# inputs that cannot be judged
test reduction-2.1 {a figure missing from the reduced run fails} -body {
    verdict [dict remove $full pce_pct]
} -returnCodes error -result {reduction: the reduced netlist gave no figure pce_pct}

test reduction-2.2 {a figure missing from the full run fails} -body {
    reduction::compare $full [dict remove $full ripple_mv]
} -returnCodes error -result {reduction: the full netlist gave no figure ripple_mv}

test reduction-2.3 {a figure that is no number fails} -body {
    verdict [dict replace $full vout_v 1.2.3]
} -returnCodes error -result {reduction: the reduced netlist gave vout_v '1.2.3', not a number}

test reduction-2.4 {no ripple on the full netlist gives no relative difference and fails} -body {
    reduction::compare $full [dict replace $full ripple_mv 0]
} -returnCodes error -result {reduction: the full netlist gave ripple_mv 0, so no relative difference exists}

# corner parameters
test reduction-3.1 {the parameters of one corner are read} -body {
    spice::corner_params [file join $cases limits.toml] ss_cold
} -result {fcarrier 6.78e6 iload 2e-3 rsource 200}

test reduction-3.2 {an unknown corner fails} -body {
    spice::corner_params [file join $cases limits.toml] sf_hot
} -returnCodes error -match glob -result {spice: *limits.toml: no params for corner sf_hot}

test reduction-3.3 {a parameter that is no number fails} -body {
    spice::corner_params [file join $cases limits.toml] ff_hot
} -returnCodes error -match glob -result {spice: *limits.toml: corner ff_hot: cannot read the parameter 'iload = two'}

test reduction-3.4 {a missing limits file fails} -body {
    spice::corner_params [file join $cases nothing.toml] tt
} -returnCodes error -match glob -result {spice: cannot read the limits file *nothing.toml}

test reduction-4.1 {the command fails without both netlists} -body {
    exec tclsh [file join $root checks reduction.tcl] -config implant-6m78 [file join $cases none.spice] [file join $cases none.spice]
} -returnCodes error -match glob -result {spice: no netlist *none.spice*reduction: FAIL}

cleanupTests
