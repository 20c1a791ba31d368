package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks project_corners.tcl]
set cases [file join $root tests cases project_corners]

proc refused {name} {
    global cases
    if {![catch {project_corners::check [file join $cases $name]} message]} {
        return "passed"
    }
    return $message
}

test project_corners-1.1 {an added corner with the locked amplitude and parameters passes} -body {
    project_corners::check [file join $cases good.toml]
} -result {{corner ss_cold_bcs: ss, -40 C, res bcs, cap bcs, vdd and params as locked}}

test project_corners-1.2 {numbers spelled otherwise but equal pass} -body {
    llength [project_corners::check [file join $cases spelled.toml]]
} -result 1

test project_corners-2.1 {a corner at 5.0 V would run every locked row at that amplitude} -body {
    refused amplitude.toml
} -match glob -result {*ss_cold_bcs*has vdd 5.0, the locked corners 3.0}

test project_corners-2.2 {a corner with another load fails} -body {
    refused params.toml
} -match glob -result {*ss_cold_bcs*has params*iload 0.0*}

test project_corners-2.3 {a corner without vdd fails} -body {
    refused missing.toml
} -match glob -result {*ss_cold_bcs*has no vdd}

test project_corners-2.4 {a garbled value fails} -body {
    refused garbled.toml
} -match glob -result {*garbled.toml*}

test project_corners-2.5 {a configuration file that is not there fails} -body {
    refused absent.toml
} -match glob -result {*absent.toml*}

test project_corners-3.1 {the configurations of the project add corners only as the locked ones are} -body {
    foreach path [glob [file join $root signoff *.toml]] {
        if {[string match *.limits.toml $path]} {
            continue
        }
        project_corners::check $path
    }
    set ok 1
} -result 1

cleanupTests
