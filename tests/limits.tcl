# The limits file named by the global variable limits, read by engine/limits.tcl at each call.
source [file join [file dirname [file dirname [file normalize [info script]]]] engine limits.tcl]

# tables of one kind in the limits file, each a dict of its keys
proc tables {kind} {
    global limits
    return [limits::tables [limits::read $limits] $kind $limits]
}

proc limit {row key} {
    global limits
    set table [limits::row [limits::read $limits] $row $limits]
    if {![dict exists $table $key]} {
        error "limits: $limits: row $row has no $key"
    }
    return [dict get $table $key]
}

proc corner_params {corner} {
    global limits
    return [limits::corner_params [limits::read $limits] $corner $limits]
}
