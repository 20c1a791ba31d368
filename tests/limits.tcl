# tables of one kind in the limits file, each a dict of its keys
proc tables {kind} {
    global limits
    set channel [open $limits]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set inside 0
    foreach line [concat $lines {{[end]}}] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend found $table
            }
            set inside [regexp "^\\s*\\\[\\\[$kind\\\]\\\]" $line]
            set table {}
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set table $key [string trim $value \"]
        }
    }
    return $found
}

proc limit {row key} {
    foreach table [tables spec] {
        if {[dict get $table name] eq $row} {
            return [dict get $table $key]
        }
    }
    error "no row $row in the limits file"
}

proc corner_params {corner} {
    foreach table [tables corner] {
        if {[dict get $table name] eq $corner} {
            set params {}
            foreach pair [split [string trim [dict get $table params] "{}"] ,] {
                lassign [split $pair =] name value
                lappend params [string trim $name] [string trim $value]
            }
            return $params
        }
    }
    error "no corner $corner in the limits file"
}
