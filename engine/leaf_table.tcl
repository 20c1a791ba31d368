namespace eval leaf_table {
    variable required {
        finger   {device width length pitch bbox source drain gate}
        straight {tap length width bbox start end}
        corner   {tap length width bbox start end}
        stack    {device width length bbox ring source drain}
        sense    {device width length mirrorWidth mirrorLength bbox ring gate shunt}
        resistor {device width length bends pitch bbox top bottom}
    }
    variable optional {finger {tie} straight {} corner {} stack {} sense {} resistor {}}
    variable devices {
        finger   {sg13_hv_nmos sg13_hv_pmos}
        stack    {sg13_hv_pmos}
        sense    {sg13_hv_nmos}
        resistor {rppd}
    }
    variable entries
}

proc leaf_table::load {path} {
    variable entries
    if {[catch {open $path} channel]} {
        error "leaf table: cannot read $path"
    }
    set text [read $channel]
    close $channel

    # the table is run in a safe interpreter that knows only the leaf command
    set entries {}
    set sandbox [interp create -safe]
    interp alias $sandbox leaf {} ::leaf_table::Collect
    set status [catch {$sandbox eval $text} message]
    interp delete $sandbox
    if {$status} {
        error "leaf table: $path: $message"
    }
    if {[llength $entries] == 0} {
        error "leaf table: $path holds no leaf"
    }

    set table {}
    foreach {name body} $entries {
        if {[dict exists $table $name]} {
            error "leaf table: leaf $name is given twice"
        }
        dict set table $name [Check $name $body [file dirname $path]]
    }
    return $table
}

proc leaf_table::Collect {args} {
    variable entries
    if {[llength $args] != 2} {
        error "leaf takes a name and a body, got '$args'"
    }
    lappend entries {*}$args
}

proc leaf_table::Check {name body folder} {
    variable required
    variable optional
    variable devices

    if {[catch {dict size $body}]} {
        error "leaf table: $name: the body is not a list of field and value pairs"
    }
    if {![dict exists $body kind]} {
        error "leaf table: $name: field kind is missing"
    }
    set kind [dict get $body kind]
    if {![dict exists $required $kind]} {
        error "leaf table: $name: field kind: '$kind' is not one of [dict keys $required]"
    }
    set known [list kind {*}[dict get $required $kind] {*}[dict get $optional $kind]]
    foreach field [dict get $required $kind] {
        if {![dict exists $body $field]} {
            error "leaf table: $name: field $field is missing"
        }
    }
    dict for {field value} $body {
        if {$field ni $known} {
            error "leaf table: $name: field $field is not a field of a $kind"
        }
        switch -- $field {
            width - length - pitch - mirrorWidth - mirrorLength { Positive $name $field $value }
            bends {
                if {![string is integer -strict $value] || $value < 0} {
                    error "leaf table: $name: field bends: expected a whole number, got '$value'"
                }
            }
            bbox - ring { Box $name $field $value }
            source - drain - gate - tie - start - end - shunt - top - bottom { Point $name $field $value }
            device {
                set allowed [dict get $devices $kind]
                if {$value ni $allowed} {
                    error "leaf table: $name: field device: '$value' is not one of $allowed"
                }
            }
            tap {
                if {$value ni {p n}} {
                    error "leaf table: $name: field tap: '$value' is not p or n"
                }
            }
        }
    }

    # mirrored neighbours overlap only if the pitch is the source to drain distance
    if {$kind eq "finger"} {
        set span [expr {[lindex [dict get $body drain] 0] - [lindex [dict get $body source] 0]}]
        if {abs($span - [dict get $body pitch]) > 1e-6} {
            error "leaf table: $name: field pitch: [dict get $body pitch] is not the source to drain distance $span"
        }
    }

    if {![file exists [file join $folder $name.mag]]} {
        error "leaf table: $name: no layout $name.mag in $folder"
    }
    return $body
}

proc leaf_table::Positive {name field value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "leaf table: $name: field $field: expected a positive number, got '$value'"
    }
}

proc leaf_table::Point {name field value} {
    if {[catch {llength $value} count] || $count != 2
            || ![string is double -strict [lindex $value 0]]
            || ![string is double -strict [lindex $value 1]]} {
        error "leaf table: $name: field $field: expected two numbers x y, got '$value'"
    }
}

proc leaf_table::Box {name field value} {
    if {[catch {llength $value} count] || $count != 4} {
        error "leaf table: $name: field $field: expected four numbers, got '$value'"
    }
    foreach number $value {
        if {![string is double -strict $number]} {
            error "leaf table: $name: field $field: expected four numbers, got '$value'"
        }
    }
    lassign $value x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "leaf table: $name: field $field: '$value' is not lower left then upper right"
    }
}
