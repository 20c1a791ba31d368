source [file join [file dirname [file dirname [file normalize [info script]]]] engine limits.tcl]

namespace eval summary {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable header {row where value unit netlist}
    variable columns {
        row figure unit least least_at greatest greatest_at typical min max worse_at margin values stretch
    }
}

# fields of one CSV line, quoted fields allowed
proc summary::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$quoted} {
            if {$character eq "\"" && [string index $line $i+1] eq "\""} {
                append field \"
                incr i
            } elseif {$character eq "\""} {
                set quoted 0
            } else {
                append field $character
            }
        } elseif {$character eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "a quoted field is not closed"
    }
    lappend fields $field
    return $fields
}

# the lines of a CSV file that must end with a newline; prefix names the check in messages
proc summary::lines {path prefix} {
    if {[catch {open $path} channel]} {
        error "$prefix: cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {$text eq "" || [string index $text end] ne "\n"} {
        error "$prefix: $path is empty or cut short"
    }
    return [split [string trimright $text \n] \n]
}

# signoff's values.csv: a dict from row to a list of {where value unit}
proc summary::values {path} {
    variable header
    set lines [lines $path summary]
    if {[fields [lindex $lines 0]] ne $header} {
        error "summary: $path:1: the header is not '[join $header ,]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {fields $line} parts] || [llength $parts] != [llength $header]} {
            error "summary: $path:$number: cannot read '$line'"
        }
        lassign $parts row where value unit
        if {$row eq "" || $where eq "" || ![number::finite $value]} {
            error "summary: $path:$number: cannot read '$line'"
        }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

# the corner of a value: the first word of where, when it names a corner
proc summary::corner {where corners} {
    set first [lindex [split $where " "] 0]
    if {$first in $corners} {
        return $first
    }
    return ""
}

# The tables of one kind in a configuration, those of the file that it includes first. An
# include is taken from the project's root, as signoff takes it.
proc summary::tables {path kind} {
    variable root
    set document [limits::read $path]
    set tables {}
    if {[dict exists $document include]} {
        set included [dict get $document include]
        if {[file pathtype $included] ne "absolute"} {
            set included [file join $root $included]
        }
        set tables [tables $included $kind]
    }
    return [concat $tables [limits::tables $document $kind $path]]
}

# One summary row for each [[spec]] row of the configuration or limits file, in their order. A
# row measured nowhere keeps empty values; a value under a row that the file lacks is an error.
proc summary::rows {limitsPath valuesPath} {
    set corners [lmap table [tables $limitsPath corner] {dict get $table name}]
    set values [values $valuesPath]

    set rows {}
    set named {}
    foreach table [tables $limitsPath spec] {
        foreach key {name figure} {
            if {![dict exists $table $key]} {
                error "summary: $limitsPath:[dict get $table @line]: a spec row without $key"
            }
        }
        set name [dict get $table name]
        dict set named $name 1
        set row [dict create row $name figure [dict get $table figure] unit "" \
            least "" least_at "" greatest "" greatest_at "" typical "" \
            min "" max "" worse_at "" margin "" values 0 stretch 0]
        foreach key {unit min max stretch} {
            if {[dict exists $table $key]} {
                dict set row $key [dict get $table $key]
            }
        }
        if {[dict exists $values $name]} {
            set row [Span $row [dict get $values $name] $corners $valuesPath]
        }
        lappend rows $row
    }
    foreach name [dict keys $values] {
        if {![dict exists $named $name]} {
            error "summary: $valuesPath holds the row $name, which $limitsPath lacks"
        }
    }
    return $rows
}

# least, greatest, typical and margin of one row's values
proc summary::Span {row measured corners valuesPath} {
    set unit [dict get $row unit]
    set typical {}
    set least ""
    set greatest ""
    foreach item $measured {
        lassign $item where value valueUnit
        if {$unit ne "" && $valueUnit ne $unit} {
            error "summary: $valuesPath: [dict get $row row] at $where is in '$valueUnit', the limits give '$unit'"
        }
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $where]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $where]
        }
        set corner [corner $where $corners]
        if {$corner eq "tt" || ($corner eq "" && [llength $measured] == 1)} {
            lappend typical $value
        }
    }
    dict set row values [llength $measured]
    lassign $least value where
    dict set row least $value
    dict set row least_at $where
    lassign $greatest value where
    dict set row greatest $value
    dict set row greatest_at $where
    if {[llength $typical]} {
        dict set row typical [format %.10g [expr {[tcl::mathop::+ {*}$typical] / double([llength $typical])}]]
    }

    # the worse end is the one nearer its limit, or past it
    set ends {}
    if {[dict get $row min] ne ""} {
        lappend ends [list [expr {[lindex $least 0] - [dict get $row min]}] [lindex $least 1]]
    }
    if {[dict get $row max] ne ""} {
        lappend ends [list [expr {[dict get $row max] - [lindex $greatest 0]}] [lindex $greatest 1]]
    }
    if {[llength $ends]} {
        lassign [lindex [lsort -real -index 0 $ends] 0] margin where
        dict set row margin [format %.10g $margin]
        dict set row worse_at $where
    }
    return $row
}

# a number as the table prints it, five significant digits
proc summary::Number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.5g $value]
}

proc summary::limit {row} {
    set parts {}
    if {[dict get $row min] ne ""} {
        lappend parts ">= [dict get $row min]"
    }
    if {[dict get $row max] ne ""} {
        lappend parts "<= [dict get $row max]"
    }
    if {![llength $parts]} {
        return "none"
    }
    return [join $parts ", "]
}

# the printed table: one line for each row
proc summary::table {rows} {
    set lines [list [list Row Unit Least at Greatest at Typical Limit Margin Values]]
    foreach row $rows {
        set name [dict get $row row]
        if {[dict get $row stretch]} {
            append name " (stretch)"
        }
        if {[dict get $row values] == 0} {
            lappend lines [list $name [dict get $row unit] "not measured" "" "" "" "" [limit $row] "" 0]
            continue
        }
        lappend lines [list $name [dict get $row unit] \
            [Number [dict get $row least]] [dict get $row least_at] \
            [Number [dict get $row greatest]] [dict get $row greatest_at] \
            [Number [dict get $row typical]] [limit $row] [Number [dict get $row margin]] \
            [dict get $row values]]
    }
    set widths {}
    foreach line $lines {
        set i 0
        foreach cell $line {
            if {[llength $widths] <= $i} {
                lappend widths 0
            }
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set text {}
    foreach line $lines {
        set cells {}
        foreach cell $line width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend text [string trimright [join $cells "  "]]
    }
    return [join $text \n]
}

proc summary::csv {rows} {
    variable columns
    set lines [list [join $columns ,]]
    foreach row $rows {
        set cells {}
        foreach column $columns {
            set cell [dict get $row $column]
            if {[string first , $cell] >= 0 || [string first \" $cell] >= 0} {
                set cell "\"[string map {\" \"\"} $cell]\""
            }
            lappend cells $cell
        }
        lappend lines [join $cells ,]
    }
    return "[join $lines \n]\n"
}

# command: each configuration's limits and signoff's values, the table printed and written
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh checks/summary.tcl ?-limits FILE -values FILE -out FILE? ?CONFIG ...?"
    set root [file dirname [file dirname [file normalize [info script]]]]
    set jobs {}
    set options {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -limits - -values - -out {
                if {![llength $argv]} {
                    puts stderr $usage
                    exit 2
                }
                set argv [lassign $argv value]
                dict set options $word $value
            }
            default {
                if {[string index $word 0] eq "-"} {
                    puts stderr "summary: unknown option $word\n$usage"
                    exit 2
                }
                lappend jobs [list $word \
                    [file join $root signoff $word.toml] \
                    [file join $root build signoff $word spec values.csv] \
                    [file join $root build summary $word.csv]]
            }
        }
    }
    if {[dict size $options]} {
        if {[dict size $options] != 3} {
            puts stderr "summary: -limits, -values and -out go together\n$usage"
            exit 2
        }
        lappend jobs [list [file rootname [file tail [dict get $options -limits]]] \
            [dict get $options -limits] [dict get $options -values] [dict get $options -out]]
    }
    if {![llength $jobs]} {
        puts stderr $usage
        exit 2
    }

    set status 0
    foreach job $jobs {
        lassign $job name limitsPath valuesPath out
        if {[catch {
            set rows [summary::rows $limitsPath $valuesPath]
            file mkdir [file dirname $out]
            set channel [open $out w]
            puts -nonewline $channel [summary::csv $rows]
            close $channel
        } message]} {
            puts stderr $message
            set status 1
            continue
        }
        puts "corner summary of $name, from $valuesPath, written to $out"
        puts [summary::table $rows]
        puts ""
    }
    exit $status
}
