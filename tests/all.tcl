#!/usr/bin/env tclsh

proc usage {} {
    puts stderr "usage: tclsh tests/all.tcl ?-dir FOLDER? ?-pending FILE? ?-only FILE.test?"
    exit 1
}

# child: one test file, one result line for each test
if {[lindex $argv 0] eq "-child"} {
    set file [lindex $argv 1]
    set argv {}
    if {[catch {package require tcltest} message]} {
        puts "cannot load tcltest: $message"
        exit 1
    }

    # The counters are compared around each call because tcltest keeps no list of results by name.
    rename ::tcltest::test ::tcltest::RawTest
    proc ::tcltest::test {name args} {
        variable numTests
        array set before [array get numTests]
        set result [uplevel 1 [list ::tcltest::RawTest $name {*}$args]]
        set status Unknown
        foreach kind {Failed Skipped Passed} {
            if {$numTests($kind) > $before($kind)} {
                set status $kind
                break
            }
        }
        puts [list @result $status $name]
        return $result
    }

    # An exit inside the file is reported first, since the parent takes a file without
    # its end marker as cut short whatever the exit code.
    rename ::exit ::RealExit
    proc ::exit {{code 0}} {
        puts [list @exit $code]
        ::RealExit $code
    }

    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error while sourcing [file tail $file]: $message"
        ::RealExit 1
    }
    puts @end
    ::RealExit 0
}

# names of the tests that a file spells out, leaving those built by substitution
proc defined_tests {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s*test\s+([^\s$\[\\]+)\s} $text] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# options
set here [file dirname [file normalize [info script]]]
set folder $here
set pending [file join [file dirname $here] signoff pending]
set only ""
if {[llength $argv] % 2} usage
foreach {option value} $argv {
    switch -- $option {
        -dir { set folder $value }
        -pending { set pending $value }
        -only { set only $value }
        default usage
    }
}

# known misses from the pending list
set exitCode 0
set known {}
if {[catch {open $pending} channel]} {
    puts "cannot read the pending list: $channel"
    set exitCode 1
} else {
    foreach line [split [read $channel] \n] {
        if {[regexp {^rectgen:test:(\S+)} $line -> name] && $name ne "*"} {
            lappend known $name
        }
    }
    close $channel
}

# each file in a process of its own
set passed {}
set failed {}
set statusOf {}
set broken {}
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {$only ne ""} {
    set files [lmap file $files {expr {[file tail $file] eq $only ? $file : [continue]}}]
    if {![llength $files]} {
        puts "no test file $only in $folder"
        exit 1
    }
}
foreach file $files {
    puts "---- [file tail $file]"
    set channel [open |[list [info nameofexecutable] [file join $here all.tcl] -child $file 2>@1]]
    set output [read $channel]
    if {[catch {close $channel} message options]} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
            set message "its process exited with [lindex $errorCode 2]"
        }
        dict set broken [file tail $file] $message
    }
    set ran {}
    set ended 0
    set exited ""
    set summary ""
    foreach line [split [string trimright $output \n] \n] {
        if {[string match "@result *" $line]} {
            lassign $line -> status name
            lappend ran $name
            if {$status eq "Passed"} {
                lappend passed $name
            } else {
                lappend failed $name
                dict set statusOf $name [string tolower $status]
            }
        } elseif {$line eq "@end"} {
            set ended 1
        } elseif {[string match "@exit *" $line]} {
            set exited [lindex $line 1]
        } else {
            regexp {\sTotal\s+(\d+)\s} $line -> summary
            puts $line
        }
    }

    # a file that did not run to its end
    set name [file tail $file]
    if {[dict exists $broken $name]} continue
    if {$exited ne ""} {
        dict set broken $name "it called exit $exited before its end"
    } elseif {!$ended} {
        dict set broken $name "it did not run to its end"
    } elseif {$summary eq ""} {
        dict set broken $name "it printed no tcltest summary, cleanupTests was not reached"
    } elseif {$summary != [llength $ran]} {
        dict set broken $name "its summary counts $summary tests where [llength $ran] reported a result"
    } else {
        set missing {}
        foreach test [defined_tests $file] {
            if {$test ni $ran} {
                lappend missing $test
            }
        }
        if {[llength $missing]} {
            dict set broken $name "it defines [join $missing {, }] but did not run [expr {[llength $missing] > 1 ? "them" : "it"}]"
        }
    }
}

# verdict
puts ""
dict for {file message} $broken {
    puts "FAILED file $file: $message"
    set exitCode 1
}
foreach name $failed {
    if {$name in $known} {
        puts "known miss: $name, [dict get $statusOf $name], listed in $pending"
    } else {
        puts "FAILED $name: [dict get $statusOf $name]"
        set exitCode 1
    }
}
foreach name $known {
    if {$name ni $failed} {
        # a listed test in a file that -only left out
        if {$only ne "" && $name ni $passed} continue
        if {$name in $passed} {
            puts "stale pending row rectgen:test:$name: the test passes, remove the row"
        } else {
            puts "stale pending row rectgen:test:$name: no such test was run"
        }
        set exitCode 1
    }
}
if {[llength $passed] + [llength $failed] == 0} {
    puts "no tests found in $folder"
    set exitCode 1
}
puts "[llength $passed] passed, [expr {[llength $failed] + [dict size $broken]}] failed"
exit $exitCode
