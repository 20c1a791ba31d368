namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # corner: process, temperature, resistor and capacitor sections, amplitude
    variable corners {
        tt      {process tt temp 27  res typ cap typ vdd 3.0}
        ss_cold {process ss temp -40 res wcs cap wcs vdd 3.0}
        ff_hot  {process ff temp 85  res bcs cap bcs vdd 3.0}
    }
}

proc spice::kit {} {
    global env
    set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdkRoot ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "spice: no kit ihp-sg13g2 under $pdkRoot"
    }
    return $kit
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
    set models [file join [kit] libs.tech ngspice models]
    set lines {}
    set values [corner $name]
    dict with values {
        foreach {file section} [list cornerMOShv.lib mos_$process cornerRES.lib res_$res cornerCAP.lib cap_$cap] {
            set path [file join $models $file]
            if {[catch {open $path} channel]} {
                error "spice: cannot read the kit's $file: $channel"
            }
            set text [read $channel]
            close $channel
            if {![regexp -nocase -line "^\\.lib\\s+$section\\s*\$" $text]} {
                error "spice: corner $name: the kit's $file has no section $section"
            }
            lappend lines ".lib $path $section"
        }
    }
    return $lines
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

# The parameters of one corner in a limits file, from its inline table 'params = {a = 1, ...}'.
proc spice::corner_params {limitsPath corner} {
    if {[catch {open $limitsPath} channel]} {
        error "spice: cannot read the limits file $limitsPath"
    }
    set lines [split [read $channel] \n]
    close $channel
    set name ""
    set inside 0
    foreach line [concat $lines {{[end]}}] {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[\[corner\]\]} $line]
            set name ""
            continue
        }
        if {!$inside} continue
        if {[regexp {^\s*name\s*=\s*"([^"]*)"} $line -> value]} {
            set name $value
        } elseif {$name eq $corner && [regexp {^\s*params\s*=\s*\{(.*)\}\s*$} $line -> table]} {
            set params {}
            foreach pair [split $table ,] {
                if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $pair -> key value] || ![string is double -strict $value]} {
                    error "spice: $limitsPath: corner $corner: cannot read the parameter '[string trim $pair]'"
                }
                lappend params $key $value
            }
            return $params
        }
    }
    error "spice: $limitsPath: no params for corner $corner"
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
    set text [deck $deck cells.spice $corner [dict get $options -params]]
    set kit [kit]
    set init [file join $kit libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "spice: the kit has no $init"
    }

    # run folder
    file mkdir $folder
    foreach file {run.sp run.log cells.spice .spiceinit} {
        file delete [file join $folder $file]
    }
    file copy $init [file join $folder .spiceinit]
    file copy $netlist [file join $folder cells.spice]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel

    # one thread, output lines kept whole
    global env
    set saved {}
    foreach {key value} [list PDK ihp-sg13g2 PDK_ROOT [file dirname $kit] OMP_NUM_THREADS 1] {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
        set env($key) $value
    }
    set command [list ngspice -b run.sp]
    if {[auto_execok stdbuf] ne ""} {
        set command [list stdbuf -oL {*}$command]
    }
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command >& run.log} message details]
    cd $here
    foreach key {PDK PDK_ROOT OMP_NUM_THREADS} {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset env($key)
        }
    }

    set log [file join $folder run.log]
    set where "[file tail $deck] at $corner"
    set output ""
    if {![catch {open $log} channel]} {
        set output [read $channel]
        close $channel
    }
    lassign [read_log $output] figures failed errors
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit code [lindex $code 2]"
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
    }
    foreach name [dict get $options -require] {
        if {![dict exists $figures [string tolower $name]]} {
            error "spice: $where printed no figure $name; see $log"
        }
    }
    return $figures
}
