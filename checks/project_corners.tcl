source [file join [file dirname [file dirname [file normalize [info script]]]] engine limits.tcl]

namespace eval project_corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A corner that a configuration adds beside the locked ones runs every locked row too, so it
# must keep their amplitude and their parameters and differ only in process, temperature and
# passives. Returns one line for each added corner.
proc project_corners::check {configPath} {
    variable root
    set configuration [limits::read $configPath]
    if {![dict exists $configuration include]} {
        error "project_corners: $configPath includes no limits file"
    }
    set limitsPath [dict get $configuration include]
    if {[file pathtype $limitsPath] ne "absolute"} {
        set limitsPath [file join $root $limitsPath]
    }
    set locked [limits::tables [limits::read $limitsPath] corner $limitsPath]
    if {[llength $locked] == 0} {
        error "project_corners: $limitsPath has no corner"
    }

    # reference amplitude and parameters; a corner without params has none
    set reference [lindex $locked 0]
    if {![dict exists $reference vdd]} {
        error "project_corners: corner [dict get $reference name] of $limitsPath has no vdd"
    }
    foreach corner [lrange $locked 1 end] {
        if {![dict exists $corner vdd] || ![Same [dict get $corner vdd] [dict get $reference vdd]]
                || ![Same [Params $corner] [Params $reference]]} {
            error "project_corners: the locked corners of $limitsPath differ in vdd or params"
        }
    }

    set lines {}
    foreach corner [limits::tables $configuration corner $configPath] {
        set name [dict get $corner name]
        foreach key {process temp vdd} {
            if {![dict exists $corner $key]} {
                error "project_corners: corner $name of $configPath has no $key"
            }
        }
        if {![Same [dict get $corner vdd] [dict get $reference vdd]]} {
            error "project_corners: corner $name of $configPath has vdd [dict get $corner vdd], the locked corners [dict get $reference vdd]"
        }
        if {![Same [Params $corner] [Params $reference]]} {
            error "project_corners: corner $name of $configPath has params [Params $corner], the locked corners [Params $reference]"
        }
        set passives {}
        foreach key {res cap} {
            lappend passives [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
        }
        lappend lines "corner $name: [dict get $corner process], [dict get $corner temp] C, res [lindex $passives 0], cap [lindex $passives 1], vdd and params as locked"
    }
    return $lines
}

proc project_corners::Params {corner} {
    return [expr {[dict exists $corner params] ? [dict get $corner params] : {}}]
}

# equal numbers, or equal dicts of numbers, whatever their spelling
proc project_corners::Same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$a == $b}]
    }
    if {[catch {dict size $a}] || [catch {dict size $b}] || [dict size $a] != [dict size $b]} {
        return 0
    }
    dict for {key value} $a {
        if {![dict exists $b $key] || ![Same $value [dict get $b $key]]} {
            return 0
        }
    }
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh checks/project_corners.tcl signoff/CONFIG.toml ..."
        exit 2
    }
    foreach path $argv {
        if {[catch {project_corners::check $path} lines]} {
            puts stderr $lines
            exit 1
        }
        foreach line $lines {
            puts "$path: $line"
        }
    }
}
