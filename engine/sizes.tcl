namespace eval sizes {
    variable transistors {pmos_diode sg13_hv_pmos nmos_switch sg13_hv_nmos}
    variable straps {bus gate}
    variable fields {
        transistor {model leaf width length fingers rows stripes stripe feed}
        strap      {width}
    }
    variable integers {fingers rows stripes}

    # the three limiters with the node that each holds, and their counts
    variable limiters {dc VOUT rfp RFP rfn RFN}
    variable limiterCounts {stack segments shunt}
    variable entries
}

proc sizes::load {path} {
    variable entries
    variable limiters
    variable transistors
    variable straps
    if {[catch {open $path} channel]} {
        error "size table: cannot read $path"
    }
    set text [read $channel]
    close $channel

    # the table is run in a safe interpreter that knows only its own commands
    set entries {}
    set sandbox [interp create -safe]
    foreach command {cell transistor strap limiter} {
        interp alias $sandbox $command {} ::sizes::Collect $command
    }
    set status [catch {$sandbox eval $text} message]
    interp delete $sandbox
    if {$status} {
        error "size table: $path: $message"
    }

    set table {}
    foreach {kind arguments} $entries {
        switch -- $kind {
            cell {
                if {[dict exists $table cell]} {
                    error "size table: $path: field cell is given twice"
                }
                set name [lindex $arguments 0]
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                    error "size table: $path: field cell: '$name' is not a cell name"
                }
                dict set table cell $name
            }
            transistor - strap {
                lassign $arguments name body
                if {[dict exists $table $kind $name]} {
                    error "size table: $path: $kind $name is given twice"
                }
                dict set table $kind $name [Check $path $kind $name $body]
            }
            limiter {
                lassign $arguments name body
                if {[dict exists $table limiter $name]} {
                    error "size table: $path: limiter $name is given twice"
                }
                dict set table limiter $name [Limiter $path $name $body]
            }
        }
    }

    # A bare bridge has no limiter, and a bridge with limiters has all three.
    if {[dict exists $table limiter]} {
        foreach name [dict keys $limiters] {
            if {![dict exists $table limiter $name]} {
                error "size table: $path: limiter $name is missing"
            }
        }
    }

    if {![dict exists $table cell]} {
        error "size table: $path: field cell is missing"
    }
    foreach kind {transistor strap} names [list [dict keys $transistors] $straps] {
        if {[dict exists $table $kind]} {
            foreach name [dict keys [dict get $table $kind]] {
                if {$name ni $names} {
                    error "size table: $path: $kind $name is not one of $names"
                }
            }
        }
        foreach name $names {
            if {![dict exists $table $kind $name]} {
                error "size table: $path: $kind $name is missing"
            }
        }
    }
    foreach {name model} $transistors {
        set given [dict get $table transistor $name model]
        if {$given ne $model} {
            error "size table: $path: transistor $name: field model: '$given' is not $model"
        }
    }
    return $table
}

proc sizes::Collect {kind args} {
    variable entries
    set count [expr {$kind eq "cell" ? 1 : 2}]
    if {[llength $args] != $count} {
        error "$kind takes [expr {$count == 1 ? "a name" : "a name and a body"}], got '$args'"
    }
    lappend entries $kind $args
}

proc sizes::Check {path kind name body} {
    variable fields
    variable integers
    set where "size table: $path: $kind $name"
    if {[catch {dict size $body}]} {
        error "$where: the body is not a list of field and value pairs"
    }
    set known [dict get $fields $kind]
    foreach field $known {
        if {![dict exists $body $field]} {
            error "$where: field $field is missing"
        }
    }
    dict for {field value} $body {
        if {$field ni $known} {
            error "$where: field $field is not a field of a $kind"
        }
        if {$field in {model leaf}} {
            if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                error "$where: field $field: '$value' is not a name"
            }
        } elseif {$field in $integers} {
            if {![string is integer -strict $value] || $value <= 0} {
                error "$where: field $field: expected a positive whole number, got '$value'"
            }
        } elseif {![string is double -strict $value] || $value <= 0} {
            error "$where: field $field: expected a positive number, got '$value'"
        }
    }
    if {$kind eq "transistor"} {
        set fingers [dict get $body fingers]
        set rows [dict get $body rows]
        if {$fingers % $rows != 0} {
            error "$where: field rows: $fingers fingers do not split into $rows equal rows"
        }
        if {[dict get $body stripes] < 2} {
            error "$where: field stripes: a row needs a stripe for each of source and drain"
        }
    }
    return $body
}

proc sizes::Limiter {path name body} {
    variable limiters
    variable limiterCounts
    set where "size table: $path: limiter $name"
    if {![dict exists $limiters $name]} {
        error "$where is not one of [dict keys $limiters]"
    }
    if {[catch {dict size $body}]} {
        error "$where: the body is not a list of field and value pairs"
    }
    set known [list high {*}$limiterCounts]
    dict for {field value} $body {
        if {$field ni $known} {
            error "$where: field $field is not a field of a limiter"
        }
    }
    foreach field $known {
        if {![dict exists $body $field]} {
            error "$where: field $field is missing"
        }
    }
    if {[dict get $body high] ne [dict get $limiters $name]} {
        error "$where: field high: '[dict get $body high]' is not [dict get $limiters $name]"
    }
    foreach field $limiterCounts {
        set value [dict get $body $field]
        if {![string is integer -strict $value] || $value <= 0} {
            error "$where: field $field: expected a positive whole number, got '$value'"
        }
    }
    return $body
}
