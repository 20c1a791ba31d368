namespace eval corners {
    variable kitName ihp-sg13g2

    # kind: library file, section prefix, the corners that the engine uses
    variable kinds {
        process {file cornerMOShv.lib prefix mos_ names {tt ss ff sf fs}}
        res     {file cornerRES.lib   prefix res_ names {typ bcs wcs}}
        cap     {file cornerCAP.lib   prefix cap_ names {typ bcs wcs}}
    }
    variable parsed {}
}

proc corners::root {} {
    global env
    return [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
}

proc corners::kit {} {
    variable kitName
    set kit [file join [root] $kitName]
    if {![file isdirectory $kit]} {
        error "corners: no kit $kitName under [root]"
    }
    return $kit
}

proc corners::models {} {
    return [file join [kit] libs.tech ngspice models]
}

proc corners::kind {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "corners: unknown kind of corner '$kind', expected one of [join [dict keys $kinds] {, }]"
    }
    return [dict get $kinds $kind]
}

proc corners::names {kind} {
    return [dict get [kind $kind] names]
}

# The .LIB sections of one library file, each with its .param values and .include files. Both
# spellings of the keywords occur in the kit, so they are matched without case.
proc corners::sections {file} {
    variable parsed
    set path [file join [models] $file]
    if {[dict exists $parsed $path]} {
        return [dict get $parsed $path]
    }
    if {[catch {open $path} channel]} {
        error "corners: the kit [file tail [kit]] has no $file"
    }
    set lines [split [read $channel] \n]
    close $channel

    set sections {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -inline -all {\S+} [string map {= " = "} $line]]
        set keyword [string tolower [lindex $words 0]]
        switch -- $keyword {
            .lib {
                if {$current ne ""} {
                    error "corners: $file line $number: section [lindex $words 1] opens inside $current"
                }
                set current [lindex $words 1]
                dict set sections $current {params {} includes {}}
            }
            .endl {
                if {$current eq ""} {
                    error "corners: $file line $number: .ENDL outside a section"
                }
                set current ""
            }
            .param {
                if {$current ne "" && [llength $words] == 4 && [lindex $words 2] eq "="} {
                    dict set sections $current params [lindex $words 1] [lindex $words 3]
                }
            }
            .include - .inc {
                if {$current ne ""} {
                    set included [string trim [lindex $words 1] {'"}]
                    dict with sections $current {
                        lappend includes $included
                    }
                }
            }
        }
    }
    if {$current ne ""} {
        error "corners: $file: section $current has no .ENDL"
    }
    if {![dict size $sections]} {
        error "corners: $file holds no .LIB section"
    }
    dict set parsed $path $sections
    return $sections
}

# one corner: its file, section, params and included files
proc corners::section {kind name} {
    set definition [kind $kind]
    set file [dict get $definition file]
    set section [dict get $definition prefix]$name
    set sections [sections $file]
    foreach key [dict keys $sections] {
        if {[string equal -nocase $key $section]} {
            return [dict merge [dict get $sections $key] [list file $file section $key]]
        }
    }
    error "corners: the kit [file tail [kit]] has no $kind corner '$name', its $file has no section $section"
}

proc corners::library {kind name} {
    set section [section $kind $name]
    return ".lib [file join [models] [dict get $section file]] [dict get $section section]"
}

# The files that a process corner's devices are read from: the corner library, what its
# section includes, and the compiled models that the kit's .spiceinit loads.
proc corners::model_files {name} {
    set models [models]
    set section [section process $name]
    set files [list [file join $models [dict get $section file]]]
    set queue [dict get $section includes]
    while {[llength $queue]} {
        set queue [lassign $queue file]
        set path [file join $models $file]
        if {$path in $files} continue
        if {[catch {open $path} channel]} {
            error "corners: corner $name includes $file, which the kit does not have"
        }
        set text [read $channel]
        close $channel
        lappend files $path
        foreach {-> included} [regexp -all -inline -nocase -line {^\s*\.inc\w*\s+['"]?([^'"\s]+)} $text] {
            lappend queue $included
        }
    }

    set init [file join [kit] libs.tech ngspice .spiceinit]
    if {[catch {open $init} channel]} {
        error "corners: the kit [file tail [kit]] has no ngspice .spiceinit"
    }
    set text [read $channel]
    close $channel
    lappend files $init
    foreach {-> osdi} [regexp -all -inline -line {^\s*osdi\s+['"]?([^'"\s]+)} $text] {
        set path [string map [list {$PDK_ROOT} [root] {$PDK} [file tail [kit]]] $osdi]
        if {![file isfile $path]} {
            error "corners: the kit's .spiceinit loads $osdi, which is not there"
        }
        lappend files $path
    }
    return $files
}
