source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] number.tcl]
source [file join [file dirname [info script]] limits.tcl]

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # A run still going after this many seconds is taken as hung and killed. The longest run,
    # the steady bench on the full netlist, takes about 20 s of CPU and a whole two-core CI run
    # about two minutes, so a slow machine stays far inside 900 s.
    variable guard_s 900
    variable ended {}
    variable running

    # corner: process, temperature, resistor and capacitor sections, amplitude
    variable corners {
        tt      {process tt temp 27  res typ cap typ vdd 3.0}
        ss_cold {process ss temp -40 res wcs cap wcs vdd 3.0}
        ff_hot  {process ff temp 85  res bcs cap bcs vdd 3.0}
    }
}

proc spice::kit {} {
    return [corners::kit]
}

proc spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "spice: unknown corner '$name', expected one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# the .lib lines of a corner, each section looked up in the kit's file
proc spice::libraries {name} {
    set values [corner $name]
    dict with values {
        return [list [corners::library process $process] [corners::library res $res] [corners::library cap $cap]]
    }
}

# The deck without its title and .end, with the project's include files read in and the kit's
# models left out, since the corner's .lib lines replace them. An include is looked up beside
# the file that names it, then from the project's root.
proc spice::body {path {parents {}}} {
    variable root
    if {[catch {open $path} channel]} {
        error "spice: cannot read [file tail $path]: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    if {![llength $parents]} {
        set lines [lrange $lines 1 end]
    }

    set models [file join [kit] libs.tech ngspice models]
    set kept {}
    foreach line $lines {
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$word eq ".end"} continue
        if {$word eq ".lib"} {
            set library ""
            regexp {^\s*\S+\s+['"]?([^'"\s]*)} $line -> library
            if {$library eq "" || ![file exists [file join $models [file tail $library]]]} {
                error "spice: [file tail $path]: '$line': a deck has no .lib of its own"
            }
            continue
        }
        if {![regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            lappend kept $line
            continue
        }
        if {[string match [kit]/* [file normalize $name]]} continue
        set beside [file join [file dirname $path] $name]
        set file [expr {[file exists $beside] ? $beside : [file join $root $name]}]
        if {![file exists $file]} {
            error "spice: [file tail $path]: no include file $name"
        }
        set file [file normalize $file]
        if {$file in [concat $parents [list $path]]} {
            error "spice: [file tail $path]: $name includes itself"
        }
        lappend kept {*}[body $file [concat $parents [list $path]]]
    }
    return $kept
}

# The parameters of one corner in a limits file, from its inline table 'params = {a = 1, ...}',
# as a flat list of names and values.
proc spice::corner_params {limitsPath corner} {
    return [limits::corner_params [limits::read $limitsPath] $corner $limitsPath]
}

proc spice::deck {deck netlist corner params} {
    set values [corner $corner]
    set overrides [list ".param vdd=[dict get $values vdd]"]
    foreach {name value} $params {
        lappend overrides ".param $name=$value"
    }
    set lines [list "* [file rootname [file tail $deck]] at $corner, [dict get $values vdd] V, [dict get $values temp] C"]
    lappend lines {*}[libraries $corner] ".option seed=1" ".temp [dict get $values temp]"
    lappend lines {*}$overrides ".include $netlist"
    lappend lines {*}[body [file normalize $deck]]
    lappend lines {*}$overrides ".end"
    return "[join $lines \n]\n"
}

# the figures that a log prints as 'name = number', and its failures
proc spice::read_log {text} {
    set figures {}
    set failed {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error: measure\s+(\S+)} $line -> name]
                || [regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!} $line -> name]} {
            if {$name ni $failed} {
                lappend failed $name
            }
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)} $line]
                || [regexp -nocase {error:|simulation\(s\) aborted|interrupted due to error|timestep too small} $line]
                || [regexp {no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file} $line]
                || [regexp {^Warning(: (upper|lower) limit| from checkvalid| : IC on non-existent node)} $line]} {
            lappend errors [string trim $line]
            continue
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return [list $figures $failed $errors]
}

# run folder: the deck, the kit's .spiceinit and the files that the deck reads
proc spice::prepare {folder text {copies {}}} {
    set init [file join [kit] libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "spice: the kit has no $init"
    }
    file mkdir $folder
    foreach file [concat {run.sp run.log .spiceinit} [dict keys $copies]] {
        file delete [file join $folder $file]
    }
    file copy $init [file join $folder .spiceinit]
    dict for {name source} $copies {
        file copy $source [file join $folder $name]
    }
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
}

# Run a script with the kit and one thread in the environment, which a child process started
# inside it inherits.
proc spice::with_environment {script} {
    global env
    set kit [kit]
    set saved {}
    foreach {key value} [list PDK [file tail $kit] PDK_ROOT [file dirname $kit] OMP_NUM_THREADS 1] {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
        set env($key) $value
    }
    set status [catch {uplevel 1 $script} result options]
    foreach key {PDK PDK_ROOT OMP_NUM_THREADS} {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset env($key)
        }
    }
    return -options $options $result
}

# ngspice on run.sp, with output lines kept whole
proc spice::command {} {
    set command [list ngspice -b run.sp]
    if {[auto_execok stdbuf] ne ""} {
        set command [list stdbuf -oL {*}$command]
    }
    return $command
}

# The figures of a finished run. status and details are what catch gave for the ngspice process.
proc spice::verdict {folder where status details {require {}}} {
    set log [file join $folder run.log]
    set output ""
    if {![catch {open $log} channel]} {
        set output [read $channel]
        close $channel
    }
    lassign [read_log $output] figures failed errors
    if {$status} {
        set message [dict get $details -errorinfo]
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit code [lindex $code 2]"
        } else {
            set message [lindex [split $message \n] 0]
        }
        set last [lindex [split [string trim $output] \n] end]
        if {[llength $errors]} {
            append message ", '[lindex $errors 0]'"
        } elseif {$last ne ""} {
            append message ", '[string trim $last]'"
        }
        error "spice: $where: ngspice failed, $message; see $log"
    }

    # figures
    if {[llength $failed]} {
        error "spice: $where: the measure [join $failed {, }] failed; see $log"
    }
    if {[llength $errors]} {
        error "spice: $where: ngspice error '[lindex $errors 0]'; see $log"
    }
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "spice: $where: figure $name has no number but '$value'; see $log"
        }
        if {![number::finite $value]} {
            error "spice: $where: figure $name is '$value', not a finite number; see $log"
        }
    }
    foreach name $require {
        if {![dict exists $figures [string tolower $name]]} {
            error "spice: $where printed no figure $name; see $log"
        }
    }
    return $figures
}

# Run prepared folders, at most jobs at a time, printing done of total as each ends. A run is
# {folder where require}, and the figures of each come back in order. A failed run fails the
# batch once every started run has ended.
proc spice::batch {runs jobs label} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "spice: $label: the number of jobs must be a positive integer, got '$jobs'"
    }
    set outcomes [Drive $runs $jobs $label]
    set failures {}
    foreach outcome $outcomes {
        lassign $outcome failed value
        if {$failed} {
            lappend failures $value
        }
    }
    if {[llength $failures]} {
        error "spice: $label: [llength $failures] of [llength $runs] runs failed, first [lindex $failures 0]"
    }
    return [lmap outcome $outcomes {lindex $outcome 1}]
}

# The outcome of each run in order, as 0 and its figures or 1 and its failure. Progress is
# printed only under a label.
proc spice::Drive {runs jobs label} {
    variable ended
    variable guard_s
    if {![number::finite $guard_s] || $guard_s <= 0} {
        error "spice: the guard spice::guard_s must be a positive number of seconds, got '$guard_s'"
    }
    set total [llength $runs]
    set queue $runs
    set active {}
    set done 0
    set results {}
    set ended {}
    while {[llength $queue] || [dict size $active]} {
        set finished {}
        while {[dict size $active] < $jobs && [llength $queue]} {
            set queue [lassign $queue run]
            if {[catch {Start [lindex $run 0]} channel details]} {
                lappend finished $run 1 $details
            } else {
                dict set active $channel $run
            }
        }

        if {![llength $finished]} {
            vwait ::spice::ended
        }
        foreach {channel status details} $ended {
            lappend finished [dict get $active $channel] $status $details
            dict unset active $channel
        }
        set ended {}

        foreach {run status details} $finished {
            incr done
            if {$label ne ""} {
                puts "$label: $done of $total done ([lindex $run 1])"
            }
            dict set results [lindex $run 0] [Outcome $run $status $details]
        }
    }
    return [lmap run $runs {dict get $results [lindex $run 0]}]
}

proc spice::Outcome {run status details} {
    lassign $run folder where require
    set log [file join $folder run.log]
    if {$status eq "stopped"} {
        set ending "was stopped"
        if {[dict get $details -kill] ne ""} {
            set ending "could not be stopped, [dict get $details -kill]"
        }
        return [list 1 "spice: $where: ngspice ran past the guard of [dict get $details -guard] s and $ending; see $log"]
    }
    set failed [catch {verdict $folder $where $status $details $require} value]
    return [list $failed $value]
}

# ngspice in a prepared folder, its output copied to run.log as it comes, under the guard
proc spice::Start {folder} {
    variable guard_s
    variable running
    set log [open [file join $folder run.log] w]
    fconfigure $log -translation binary
    set here [pwd]
    cd $folder
    set status [catch {with_environment {open |[list {*}[command] 2>@1] r}} channel details]
    cd $here
    if {$status} {
        close $log
        return -options $details $channel
    }
    fconfigure $channel -blocking 0 -translation binary
    set timer [after [expr {int(ceil($guard_s * 1000))}] [list ::spice::Stop $channel]]
    set running($channel) [dict create log $log timer $timer guard $guard_s]
    fileevent $channel readable [list ::spice::Collect $channel]
    return $channel
}

proc spice::Collect {channel} {
    variable running
    set log [dict get $running($channel) log]
    puts -nonewline $log [read $channel]
    flush $log
    if {![eof $channel]} return
    after cancel [dict get $running($channel) timer]
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message details]
    Ended $channel $status $details
}

# The process is killed with KILL rather than TERM, since the close that follows waits for it
# to end. Its pid cannot have been reused, as it is not reaped before that close.
proc spice::Stop {channel} {
    variable running
    set log [dict get $running($channel) log]
    fileevent $channel readable {}
    catch {puts -nonewline $log [read $channel]}
    if {[catch {exec kill -KILL {*}[pid $channel]} problem]} {
        set problem [lindex [split $problem \n] 0]
    } else {
        set problem ""
        fconfigure $channel -blocking 1
    }
    catch {close $channel}
    Ended $channel stopped [dict create -guard [dict get $running($channel) guard] -kill $problem]
}

proc spice::Ended {channel status details} {
    variable running
    variable ended
    close [dict get $running($channel) log]
    unset running($channel)
    lappend ended $channel $status $details
}

proc spice::run {deck netlist corner folder args} {
    set options [dict merge {-params {} -require {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-params -require}} {
            error "spice: unknown option $key, expected -params or -require"
        }
    }
    if {![file isfile $deck]} {
        error "spice: no deck $deck"
    }
    if {![file isfile $netlist]} {
        error "spice: no netlist $netlist"
    }
    prepare $folder [deck $deck cells.spice $corner [dict get $options -params]] [list cells.spice $netlist]

    set run [list $folder "[file tail $deck] at $corner" [dict get $options -require]]
    lassign [lindex [Drive [list $run] 1 ""] 0] failed value
    if {$failed} {
        error $value
    }
    return $value
}
