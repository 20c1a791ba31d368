source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval limits {}

# The part of TOML that the limits files use: top-level keys, [[corner]] and [[spec]] tables,
# single tables such as [limits], strings, numbers, booleans, arrays and inline tables.
# Returns a dict of the top-level keys with a list of tables under each name of [[NAME]]
# tables and the table itself under the name of a single [NAME] table; every table holds
# its keys and, under the key @line, the line of its header.
proc limits::read {path} {
    if {[catch {open $path} channel]} {
        error "limits: cannot read $path"
    }
    set failed [catch {::read $channel} contents]
    close $channel
    if {$failed} {
        error "limits: cannot read $path"
    }

    set document {}
    set arrays {}
    set table ""
    set current {}
    set number 0
    foreach line [split $contents \n] {
        incr number
        set text [Uncomment $line]
        if {$text eq ""} continue
        if {[regexp {^\[(\[?)([A-Za-z_]\w*)(\]?)\]$} $text -> left name right]} {
            if {[string length $left] != [string length $right]} {
                error "limits: $path:$number: cannot read the table header '$text'"
            }
            Close document $table $current $arrays
            if {[dict exists $document $name] && ($left eq "" || $name ni $arrays)} {
                error "limits: $path:$number: $name is given twice"
            }
            if {$left ne "" && $name ni $arrays} {
                lappend arrays $name
            }
            set table $name
            set current [dict create @line $number]
            continue
        }
        if {[string index $text 0] eq "\["} {
            error "limits: $path:$number: cannot read the table header '$text'"
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $text -> key rest]} {
            error "limits: $path:$number: cannot read '$text'"
        }
        if {[catch {Value $rest} parsed]} {
            error "limits: $path:$number: $key: $parsed"
        }
        lassign $parsed value remainder
        if {[string trim $remainder] ne ""} {
            error "limits: $path:$number: $key: cannot read '[string trim $remainder]' after the value"
        }
        if {$table eq ""} {
            set target document
        } else {
            set target current
        }
        if {[dict exists [set $target] $key]} {
            error "limits: $path:$number: $key is given twice"
        }
        dict set $target $key $value
    }
    Close document $table $current $arrays
    return $document
}

# a table into the document at its end: appended to its [[NAME]] list or set as [NAME]
proc limits::Close {documentName table current arrays} {
    upvar 1 $documentName document
    if {$table eq ""} {
        return
    }
    if {$table in $arrays} {
        dict lappend document $table $current
    } else {
        dict set document $table $current
    }
}

# The [[NAME]] tables of one name, an empty list where there are none. A path, when given,
# is named where NAME holds a single table or a value instead.
proc limits::tables {document name {path ""}} {
    if {![dict exists $document $name]} {
        return {}
    }
    set tables [dict get $document $name]
    foreach table $tables {
        if {[catch {dict get $table @line}]} {
            set where [expr {$path eq "" ? "" : " $path:"}]
            error "limits:$where $name is not a list of \[\[$name\]\] tables"
        }
    }
    return $tables
}

# the [[spec]] table of a row, an error naming the file where there is none or two
proc limits::row {document name path} {
    set found {}
    foreach table [tables $document spec $path] {
        if {[dict exists $table name] && [dict get $table name] eq $name} {
            if {[llength $found]} {
                error "limits: $path:[dict get $table @line]: row $name is named twice"
            }
            set found $table
        }
    }
    if {![llength $found]} {
        error "limits: $path has no row $name"
    }
    return $found
}

# the params of a [[corner]] table as a flat list of names and numbers
proc limits::corner_params {document corner path} {
    foreach table [tables $document corner $path] {
        if {![dict exists $table name] || [dict get $table name] ne $corner} continue
        set at "limits: $path:[dict get $table @line]: corner $corner"
        if {![dict exists $table params]} {
            error "$at has no params"
        }
        set given [dict get $table params]
        if {[catch {dict size $given}]} {
            error "$at: params is '$given', not an inline table"
        }
        set params {}
        dict for {key value} $given {
            if {![number::finite $value]} {
                error "$at: the parameter $key is '$value', not a number"
            }
            lappend params $key $value
        }
        return $params
    }
    error "limits: $path has no corner $corner"
}

# a line without its comment, with the strings left whole
proc limits::Uncomment {line} {
    set inside 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$character eq "\""} {
            set inside [expr {!$inside}]
        } elseif {$character eq "\\" && $inside} {
            incr i
        } elseif {$character eq "#" && !$inside} {
            return [string trim [string range $line 0 $i-1]]
        }
    }
    return [string trim $line]
}

# one value at the start of text: {value rest}; an inline table comes back as a dict
proc limits::Value {text} {
    set text [string trimleft $text]
    switch -regexp -matchvar match -- $text {
        {^"((?:[^"\\]|\\[btnfr"\\]|\\u[0-9A-Fa-f]{4}|\\U[0-9A-Fa-f]{8})*)"} {
            return [list [subst -nocommands -novariables [lindex $match 1]] [string range $text [string length [lindex $match 0]] end]]
        }
        {^(true|false)(?![\w.])} {
            return [list [expr {[lindex $match 1] eq "true"}] [string range $text [string length [lindex $match 0]] end]]
        }
        {^[+-]?(?:inf|nan)(?![\w.])} {
            error "'[lindex $match 0]' is not a finite number"
        }
        {^[+-]?(?:0|[1-9](?:_?[0-9])*)(?:\.[0-9](?:_?[0-9])*)?(?:[eE][+-]?[0-9](?:_?[0-9])*)?(?![\w.])} {
            set value [string map {_ ""} [lindex $match 0]]
            if {![number::finite $value]} {
                error "'[lindex $match 0]' is not a finite number"
            }
            return [list $value [string range $text [string length [lindex $match 0]] end]]
        }
        {^\[} {
            set items {}
            set rest [string trimleft [string range $text 1 end]]
            while {[string index $rest 0] ne "\]"} {
                if {$rest eq ""} {
                    error "an array is not closed"
                }
                lassign [Value $rest] item rest
                lappend items $item
                set rest [Separator $rest "\]" "an array"]
            }
            return [list $items [string range $rest 1 end]]
        }
        {^\{} {
            set table {}
            set rest [string trimleft [string range $text 1 end]]
            while {[string index $rest 0] ne "\}"} {
                if {$rest eq ""} {
                    error "an inline table is not closed"
                }
                if {![regexp {^([A-Za-z_][\w-]*)\s*=(.*)$} $rest -> key rest]} {
                    error "cannot read '$rest' in an inline table"
                }
                if {[dict exists $table $key]} {
                    error "$key is given twice in an inline table"
                }
                lassign [Value $rest] item rest
                dict set table $key $item
                set rest [Separator $rest "\}" "an inline table"]
            }
            return [list $table [string range $rest 1 end]]
        }
        default {
            error "cannot read the value '$text'"
        }
    }
}

# the text after an item of an array or inline table: past its comma, or at its closing bracket
proc limits::Separator {rest close what} {
    set rest [string trimleft $rest]
    if {$rest eq ""} {
        error "$what is not closed"
    }
    if {[string index $rest 0] eq ","} {
        return [string trimleft [string range $rest 1 end]]
    }
    if {[string index $rest 0] ne $close} {
        error "cannot read '$rest' in $what"
    }
    return $rest
}
