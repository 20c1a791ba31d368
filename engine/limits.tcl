source [file join [file dirname [file normalize [info script]]] number.tcl]

namespace eval limits {}

# The part of TOML that the limits files use: top-level keys, [[corner]] and [[spec]] tables,
# strings, numbers, booleans, arrays and inline tables. Returns a dict of the top-level keys
# with a list of tables under each table name; every table holds its keys and, under the
# key @line, the line of its header.
proc limits::read {path} {
    if {[catch {open $path} channel]} {
        error "limits: cannot read $path"
    }
    set lines [split [::read $channel] \n]
    close $channel

    set document {}
    set table ""
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set text [Uncomment $line]
        if {$text eq ""} continue
        if {[regexp {^\[\[([A-Za-z_]\w*)\]\]$} $text -> name]} {
            if {$table ne ""} {
                dict lappend document $table $current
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
    if {$table ne ""} {
        dict lappend document $table $current
    }
    return $document
}

# the tables of one name, an empty list where there are none
proc limits::tables {document name} {
    if {[dict exists $document $name]} {
        return [dict get $document $name]
    }
    return {}
}

# the [[spec]] table of a row, an error naming the file where there is none or two
proc limits::row {document name path} {
    set found {}
    foreach table [tables $document spec] {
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
    foreach table [tables $document corner] {
        if {![dict exists $table name] || [dict get $table name] ne $corner} continue
        if {![dict exists $table params]} {
            error "limits: $path:[dict get $table @line]: corner $corner has no params"
        }
        set params {}
        dict for {key value} [dict get $table params] {
            if {![number::finite $value]} {
                error "limits: $path: corner $corner: the parameter $key is '$value', not a number"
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
        {^"((?:[^"\\]|\\.)*)"} {
            return [list [subst -nocommands -novariables [lindex $match 1]] [string range $text [string length [lindex $match 0]] end]]
        }
        {^(true|false)(?![\w.])} {
            return [list [expr {[lindex $match 1] eq "true"}] [string range $text [string length [lindex $match 0]] end]]
        }
        {^[+-]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][+-]?[0-9]+)?(?![\w.])} {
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
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string trimleft [string range $rest 1 end]]
                } elseif {[string index $rest 0] ne "\]"} {
                    error "cannot read '$rest' in an array"
                }
            }
            return [list $items [string range $rest 1 end]]
        }
        {^\{} {
            set table {}
            set rest [string trimleft [string range $text 1 end]]
            while {[string index $rest 0] ne "\}"} {
                if {![regexp {^([A-Za-z_][\w-]*)\s*=(.*)$} $rest -> key rest]} {
                    error "cannot read '$rest' in an inline table"
                }
                if {[dict exists $table $key]} {
                    error "$key is given twice in an inline table"
                }
                lassign [Value $rest] item rest
                dict set table $key $item
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string trimleft [string range $rest 1 end]]
                } elseif {[string index $rest 0] ne "\}"} {
                    error "cannot read '$rest' in an inline table"
                }
            }
            return [list $table [string range $rest 1 end]]
        }
        default {
            error "cannot read the value '$text'"
        }
    }
}
