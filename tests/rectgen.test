package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests command.tcl]
set cases [file join $root tests cases config]
set work [file join $root build tests rectgen]
file delete -force $work
file mkdir $work

# exit status, standard output and standard error of one run of a rectgen script
proc streams {script args} {
    global work
    set errors [file join $work stderr.txt]
    set status [catch {exec tclsh $script {*}$args 2> $errors} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set text [string trimright [read $channel] \n]
    close $channel
    return [list $status $output $text]
}

proc run {args} {
    global root
    return [streams [file join $root bin rectgen] {*}$args]
}

# A copy of the command and the engine without the leaf table and the device tables, so that a
# sweep fails at its first deck and a lookup at its table. A refusal with its own message there
# was made before any work started.
set tree [file join $work tree]
file mkdir [file join $tree bin] [file join $tree engine]
file copy [file join $root bin rectgen] [file join $tree bin]
foreach path [glob -directory [file join $root engine] *.tcl] {
    file copy $path [file join $tree engine]
}

proc planted {args} {
    global tree
    return [streams [file join $tree bin rectgen] {*}$args]
}

# names, sizes and times of every file under a folder
proc snapshot {folder} {
    set entries {}
    set queue [list $folder]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        foreach path [lsort [glob -nocomplain -directory $here *]] {
            file stat $path status
            lappend entries [list $path $status(size) $status(mtime)]
            if {[file isdirectory $path]} {
                lappend queue $path
            }
        }
    }
    return $entries
}

set commands {tables lookup config help}
lassign [run --help] status general

# help
test rectgen-1.1 {--help, -h and help print the general usage to standard output and exit 0} -body {
    lmap word {--help -h help} {
        lassign [run $word] status output errors
        list $status [lindex [split $output \n] 0] [expr {$output eq $general}] $errors
    }
} -result {{0 {usage: rectgen COMMAND ?ARGUMENTS?} 1 {}} {0 {usage: rectgen COMMAND ?ARGUMENTS?} 1 {}} {0 {usage: rectgen COMMAND ?ARGUMENTS?} 1 {}}}

test rectgen-1.2 {the general usage names every command and the rule of the exit status} -body {
    set missing {}
    foreach text {{rectgen tables ?--jobs N?} {rectgen lookup --device nmos_switch} {rectgen lookup --device pmos_diode|pmos_stack}
            {rectgen config FILE} {rectgen help ?COMMAND?} {exits with 0 when it succeeds, with 2 when the}} {
        if {[string first $text $general] < 0} {
            lappend missing $text
        }
    }
    set missing
} -result {}

test rectgen-1.3 {help COMMAND prints that command's own usage to standard output and exits 0} -body {
    lmap command $commands {
        lassign [run help $command] status output errors
        set others [lmap other $commands {
            if {$other eq $command || [string first "rectgen $other" $output] < 0} continue
            set other
        }]
        list $command $status [lindex [split $output \n] 0] $others $errors
    }
} -result {{tables 0 {usage: rectgen tables ?--jobs N? ?--kit NAME?} {} {}} {lookup 0 {usage: rectgen lookup --device nmos_switch --corner C --temp T --vgs V --vds V ?--kit NAME?} {} {}} {config 0 {usage: rectgen config FILE} {} {}} {help 0 {usage: rectgen help ?COMMAND?} {} {}}}

test rectgen-1.4 {COMMAND --help and COMMAND -h print the same as help COMMAND} -body {
    lmap command {tables lookup config} {
        set help [run help $command]
        list $command [expr {[run $command --help] eq $help}] [expr {[run $command -h] eq $help}]
    }
} -result {{tables 1 1} {lookup 1 1} {config 1 1}}

test rectgen-1.5 {--help after other options and values prints the command's usage} -body {
    list [expr {[run lookup --device pmos_diode --corner tt --help] eq [run help lookup]}] \
        [expr {[run tables --jobs 0 --help] eq [run help tables]}] [expr {[run help --help] eq [run help help]}]
} -result {1 1 1}

test rectgen-1.6 {the usage of lookup lists the devices, corners and temperatures of the tables} -body {
    lassign [run help lookup] status output
    list [regexp {\-\-device NAME  nmos_switch, pmos_diode, pmos_stack, limiter_stack, limiter_mirror or limiter_sense\n} $output] \
        [regexp {\-\-corner C     the process corner, tt, ss, ff, sf or fs\n} $output] \
        [regexp {\-\-temp T       -40, 27 or 85, in degrees Celsius without a unit\n} $output]
} -result {1 1 1}

# command lines that do not parse
test rectgen-2.1 {no command prints the usage to standard error and exits 2} -body {
    lassign [run] status output errors
    list $status $output [expr {$errors eq "rectgen: no command given\n$general"}]
} -result {2 {} 1}

test rectgen-2.2 {an unknown command is named, with the usage on standard error, and exits 2} -body {
    lmap words {frobnicate {help frobnicate} --jobs} {
        lassign [run {*}$words] status output errors
        list $status $output [lindex [split $errors \n] 0] [expr {[join [lrange [split $errors \n] 1 end] \n] eq $general}]
    }
} -result {{2 {} {rectgen: unknown command 'frobnicate'} 1} {2 {} {rectgen: unknown command 'frobnicate'} 1} {2 {} {rectgen: unknown command '--jobs'} 1}}

test rectgen-2.3 {a stray argument is named as such and exits 2} -body {
    list [run tables extra] [run config a b] [run help tables extra] \
        [run lookup --device pmos_diode --corner tt --temp 27 --vsd 0.6 0.7]
} -result {{2 {} {rectgen: stray argument 'extra' to tables
usage: rectgen tables ?--jobs N? ?--kit NAME?}} {2 {} {rectgen: stray argument 'b' to config
usage: rectgen config FILE}} {2 {} {rectgen: stray argument 'extra' to help
usage: rectgen help ?COMMAND?}} {2 {} {rectgen: stray argument '0.7' to lookup
usage: rectgen lookup --device nmos_switch --corner C --temp T --vgs V --vds V ?--kit NAME?
       rectgen lookup --device pmos_diode|pmos_stack|limiter_stack --corner C --temp T --vsd V ?--kit NAME?
       rectgen lookup --device limiter_mirror|limiter_sense --corner C --temp T --vgs V ?--kit NAME?
       rectgen lookup --device pmos_diode|pmos_stack|limiter_stack|limiter_mirror|limiter_sense --corner C --temp T --id A ?--kit NAME?}}}

test rectgen-2.4 {an option without its value is named as such and exits 2} -body {
    lmap words {{tables --jobs} {tables --jobs --kit ihp-sg13g2} {lookup --device pmos_diode --corner tt --temp}} {
        lassign [run {*}$words] status output errors
        list $status $output [lindex [split $errors \n] 0]
    }
} -result {{2 {} {rectgen: option --jobs is missing its value}} {2 {} {rectgen: option --jobs is missing its value}} {2 {} {rectgen: option --temp is missing its value}}}

test rectgen-2.5 {an unknown option and an option given twice are named and exit 2} -body {
    lmap words [list {tables --job 2} [list config --kit ihp-sg13g2 [file join $root configs bench-1m]] {tables --jobs 2 --jobs 3}] {
        lassign [run {*}$words] status output errors
        list $status $output [lindex [split $errors \n] 0]
    }
} -result {{2 {} {rectgen: unknown option '--job' to tables, expected one of --jobs, --kit}} {2 {} {rectgen: unknown option '--kit' to config, it takes no options}} {2 {} {rectgen: option --jobs is given twice}}}

# --jobs
set number 0
foreach value {x 0 -1 1.5 2x {}} {
    test rectgen-3.[incr number] "--jobs '$value' is refused naming the value, before any work starts" -body {
        lassign [planted tables --jobs $value] status output errors
        list $status $output $errors [lsort [glob -nocomplain -directory $tree *]]
    } -result [list 1 {} "rectgen: --jobs '$value' is not a positive whole number of runs" \
        [lsort [list [file join $tree bin] [file join $tree engine]]]]
}

test rectgen-3.7 {--jobs 1 passes its check, and the sweep of the copy starts and fails at its first deck} -body {
    planted tables --jobs 1
} -result [list 1 {} "rectgen: leaf table: cannot read [file join $tree layout leaf leaves.tcl]"]

test rectgen-3.8 {refused --jobs values leave the built tables and their run folders untouched} -body {
    set folder [file join $root build tables]
    set before [snapshot $folder]
    set results [lmap value {x 0 -1 1.5} {lindex [run tables --jobs $value] 0}]
    list $results [llength $before] [expr {[snapshot $folder] eq $before}]
} -match regexp -result {^\{1 1 1 1\} [1-9][0-9]* 1$}

# lookup values, refused in the copy before a table is read
test rectgen-4.1 {--temp 27C is refused with the hint of a plain number of degrees Celsius} -body {
    planted lookup --device pmos_diode --corner tt --temp 27C --vsd 0.6
} -result {1 {} {rectgen: --temp '27C' has a unit, give degrees Celsius as a plain number, as in --temp 27}}

test rectgen-4.2 {--temp nan, inf and a word are refused, and 60 C is refused as not swept} -body {
    lmap value {nan inf warm 60} {
        lindex [planted lookup --device pmos_diode --corner tt --temp $value --vsd 0.6] 2
    }
} -result {{rectgen: --temp 'nan' is not a finite number of degrees Celsius} {rectgen: --temp 'inf' is not a finite number of degrees Celsius} {rectgen: --temp 'warm' is not a number of degrees Celsius} {rectgen: tables: no table at 60 C, the tables are swept at -40, 27, 85 C}}

test rectgen-4.3 {a nan and an inf voltage are refused naming the voltage and the value} -body {
    list [planted lookup --device pmos_diode --corner tt --temp 27 --vsd nan] \
        [planted lookup --device nmos_switch --corner ss --temp -40 --vgs inf --vds 0.1] \
        [planted lookup --device nmos_switch --corner ss --temp -40 --vgs 3.0 --vds -inf]
} -result {{1 {} {rectgen: tables: pmos_diode: vsd 'nan' is not a finite number}} {1 {} {rectgen: tables: nmos_switch: vgs 'inf' is not a finite number}} {1 {} {rectgen: tables: nmos_switch: vds '-inf' is not a finite number}}}

test rectgen-4.4 {a current of inf, nan or zero is refused naming the value} -body {
    lmap value {inf nan 0} {
        lindex [planted lookup --device pmos_stack --corner tt --temp 27 --id $value] 2
    }
} -result {{rectgen: tables: pmos_stack: the forward current must be a positive finite number, got 'inf'} {rectgen: tables: pmos_stack: the forward current must be a positive finite number, got 'nan'} {rectgen: tables: pmos_stack: the forward current must be a positive number, got '0'}}

test rectgen-4.5 {an unknown device and an unknown corner are refused by name} -body {
    list [planted lookup --device nmos_diode --corner tt --temp 27 --vsd 0.6] \
        [planted lookup --device pmos_diode --corner typical --temp 27 --vsd 0.6]
} -result {{1 {} {rectgen: tables: unknown device 'nmos_diode', expected one of nmos_switch, pmos_diode, pmos_stack, limiter_stack, limiter_mirror, limiter_sense}} {1 {} {rectgen: tables: unknown process corner 'typical', expected one of tt, ss, ff, sf, fs}}}

test rectgen-4.6 {a lookup left without --temp is refused} -body {
    planted lookup --device pmos_diode --corner tt --vsd 0.6
} -result {1 {} {rectgen: lookup needs --temp}}

test rectgen-4.7 {a lookup with every value in order reaches the copy's missing table} -body {
    list [planted lookup --device pmos_diode --corner tt --temp 27 --vsd 0.6] \
        [planted lookup --device nmos_switch --corner ss --temp -40 --vgs 3.0 --vds -0.1]
} -result {{1 {} {rectgen: tables: no table for pmos_diode at tt, 27 C; run bin/rectgen tables}} {1 {} {rectgen: tables: no table for nmos_switch at ss, -40 C; run bin/rectgen tables}}}

test rectgen-4.8 {a current of 1e-30 A, below the table, is refused naming the current} -body {
    rectgen lookup --device pmos_diode --corner tt --temp 27 --id 1e-30
} -match regexp -result {^1 \{rectgen: tables: pmos_diode: 1e-30 A .*\}$}

test rectgen-4.9 {a drop goes to standard output alone} -body {
    run lookup --device pmos_stack --corner tt --temp 27 --id 1e-5
} -match regexp -result {^0 \{vsd_v = 0\.7\d+\} \{\}$}

# config
test rectgen-5.1 {rectgen config prints implant-6m78 in engineering units} -body {
    run config [file join $root configs implant-6m78]
} -result {0 {name = implant-6m78
carrier = 6.78 MHz
load = 2 mA
amplitude = 3 V
source_resistance = 200 ohm
reservoir = 20 nF
target_output = 2 V} {}}

test rectgen-5.2 {rectgen config prints tag-13m56 in engineering units} -body {
    run config [file join $root configs tag-13m56]
} -result {0 {name = tag-13m56
carrier = 13.56 MHz
load = 500 uA
amplitude = 3 V
source_resistance = 200 ohm
reservoir = 20 nF
target_output = 2 V} {}}

test rectgen-5.3 {rectgen config prints bench-1m in engineering units} -body {
    run config [file join $root configs bench-1m]
} -result {0 {name = bench-1m
carrier = 1 MHz
load = 2 mA
amplitude = 3 V
source_resistance = 200 ohm
reservoir = 33 nF
target_output = 2 V} {}}

test rectgen-5.4 {rectgen config without a file is refused} -body {
    run config
} -result {1 {} {rectgen: config needs the FILE of a configuration}}

test rectgen-5.5 {rectgen config refuses a spaced unit with what to write} -body {
    run config [file join $cases spaced_unit]
} -match glob -result {1 {} {rectgen: config: */spaced_unit: field load: '2 mA' has a space before its unit, write 2mA, no space}}

cleanupTests
