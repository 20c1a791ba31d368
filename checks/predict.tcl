source [file join [file dirname [file normalize [info script]]] summary.tcl]

namespace eval predict {
    variable header {corner figure value unit}
    # each figure of predicted.csv with the figure of the limits rows that judge it
    variable figures {vout_v steady.vout_v pce_pct steady.pce_pct}
    variable bound 0.10
}

# predicted.csv: a dict from corner and figure to {value unit}
proc predict::predicted {path} {
    variable header
    set lines [summary::lines $path predict]

    # the engine's comment lines come ahead of the header
    set number 1
    while {[string index [lindex $lines 0] 0] eq "#"} {
        set lines [lrange $lines 1 end]
        incr number
    }
    if {![llength $lines] || [catch {summary::fields [lindex $lines 0]} names] || $names ne $header} {
        error "predict: $path:$number: the header is not '[join $header ,]'"
    }

    set predicted {}
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {summary::fields $line} parts] || [llength $parts] != [llength $header]} {
            error "predict: $path:$number: cannot read '$line'"
        }
        lassign $parts corner figure value unit
        if {$corner eq "" || $figure eq "" || ![number::finite $value]} {
            error "predict: $path:$number: cannot read '$line'"
        }
        if {[dict exists $predicted $corner $figure]} {
            error "predict: $path:$number: $figure at $corner is given twice"
        }
        dict set predicted $corner $figure [list $value $unit]
    }
    return $predicted
}

# names of the [[corner]] tables, in their order
proc predict::corners {document path} {
    set corners {}
    foreach table [limits::tables $document corner $path] {
        if {![dict exists $table name]} {
            error "predict: $path:[dict get $table @line]: a corner without name"
        }
        lappend corners [dict get $table name]
    }
    if {![llength $corners]} {
        error "predict: $path has no corner"
    }
    return $corners
}

# the first [[spec]] row that judges a figure
proc predict::row {document figure path} {
    foreach table [limits::tables $document spec $path] {
        if {![dict exists $table figure] || [dict get $table figure] ne $figure} continue
        if {![dict exists $table name]} {
            error "predict: $path:[dict get $table @line]: a spec row without name"
        }
        return [dict get $table name]
    }
    error "predict: $path has no row that judges $figure"
}

# The value of a row at the corner itself, as {value unit}. Mismatch samples and points
# carry more words in where and are left out.
proc predict::nominal {values row corner path} {
    set found {}
    if {[dict exists $values $row]} {
        foreach item [dict get $values $row] {
            if {[lindex $item 0] eq $corner} {
                lappend found [lrange $item 1 2]
            }
        }
    }
    if {![llength $found]} {
        error "predict: $path has no value of $row at $corner"
    }
    if {[llength $found] > 1} {
        error "predict: $path gives $row at $corner twice"
    }
    lassign [lindex $found 0] value unit
    if {$value == 0} {
        error "predict: $path gives $row at $corner as zero, against which no relative error exists"
    }
    return [lindex $found 0]
}

# one {figure corner predicted measured error} for each figure and corner of the limits
proc predict::compare {predictedPath valuesPath limitsPath} {
    variable figures
    set predicted [predicted $predictedPath]
    set values [summary::values $valuesPath]
    set document [limits::read $limitsPath]
    set corners [corners $document $limitsPath]

    set comparisons {}
    foreach {figure judged} $figures {
        set row [row $document $judged $limitsPath]
        foreach corner $corners {
            if {![dict exists $predicted $corner $figure]} {
                error "predict: $predictedPath has no $figure at $corner"
            }
            lassign [dict get $predicted $corner $figure] expected expectedUnit
            lassign [nominal $values $row $corner $valuesPath] measured unit
            if {$expectedUnit ne $unit} {
                error "predict: $predictedPath gives $figure at $corner in '$expectedUnit', $valuesPath gives $row in '$unit'"
            }
            set error [expr {($expected - $measured) / double($measured)}]
            lappend comparisons [list $figure $corner $expected $measured $error]
        }
    }
    return $comparisons
}

# {corner error} of the largest error in magnitude of one figure
proc predict::worst {comparisons figure} {
    set worst {}
    foreach item $comparisons {
        lassign $item name corner - - error
        if {$name ne $figure} continue
        if {![llength $worst] || abs($error) > abs([lindex $worst 1])} {
            set worst [list $corner $error]
        }
    }
    if {![llength $worst]} {
        error "predict: no comparison of $figure"
    }
    return $worst
}

# An error of exactly 10 % is not a miss. The bound is widened by 1e-9 because
# (1.10 - 1.00) / 1.00 comes out a little above 0.1 in binary.
proc predict::miss {error} {
    variable bound
    expr {abs($error) > $bound + 1e-9}
}

proc predict::percent {error} {
    format %+.2f [expr {100.0 * $error}]
}

# rows rectgen:predict:CONFIG:FIGURE:CORNER of the pending list, placeholders left out
proc predict::listed {path} {
    if {[catch {open $path} channel]} {
        error "predict: cannot read the pending list $path"
    }
    set text [read $channel]
    close $channel
    set keys {}
    foreach line [split $text \n] {
        if {[regexp {^(rectgen:predict:\S+)} $line -> key] && [string first * $key] < 0} {
            lappend keys $key
        }
    }
    return [lsort -unique $keys]
}

# The verdict of one configuration as {status lines}, status 1 where a miss is not listed
# or a listed row of this configuration is not a miss.
proc predict::judge {config comparisons listed pendingPath} {
    set status 0
    set lines {}
    set compared {}
    foreach item $comparisons {
        lassign $item figure corner expected measured error
        set key rectgen:predict:$config:$figure:$corner
        dict set compared $key $error
        if {![miss $error]} continue
        set line "miss: $key predicted $expected measured $measured error [percent $error] %"
        if {$key in $listed} {
            lappend lines "$line, listed in $pendingPath"
        } else {
            lappend lines "$line, more than 10 % and not listed in $pendingPath"
            set status 1
        }
    }

    # stale rows
    set prefix rectgen:predict:$config:
    foreach key $listed {
        if {[string first $prefix $key] != 0} continue
        if {![dict exists $compared $key]} {
            lappend lines "stale pending row $key: $config has no such figure and corner, remove the row"
            set status 1
        } elseif {![miss [dict get $compared $key]]} {
            lappend lines "stale pending row $key: the error is [percent [dict get $compared $key]] %, within 10 %, remove the row"
            set status 1
        }
    }
    return [list $status $lines]
}

# command: each configuration's predicted figures against its last signoff run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh checks/predict.tcl ?-pending FILE? ?-predicted FILE -values FILE -limits FILE? ?CONFIG ...?"
    set root [file dirname [file dirname [file normalize [info script]]]]
    set pending [file join $root signoff pending]
    set jobs {}
    set options {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -pending - -predicted - -values - -limits {
                if {![llength $argv]} {
                    puts stderr "predict: $word needs a file\n$usage"
                    exit 2
                }
                set argv [lassign $argv value]
                if {$word eq "-pending"} {
                    set pending $value
                } else {
                    dict set options $word $value
                }
            }
            default {
                if {[string index $word 0] eq "-"} {
                    puts stderr "predict: unknown option $word\n$usage"
                    exit 2
                }
                lappend jobs [list $word \
                    [file join $root build $word predicted.csv] \
                    [file join $root build signoff $word spec values.csv] \
                    [file join $root signoff $word.limits.toml]]
            }
        }
    }

    # Files given alone are named after the limits file, NAME.limits.toml, as the pending rows are.
    if {[dict size $options]} {
        if {[dict size $options] != 3} {
            puts stderr "predict: -predicted, -values and -limits go together\n$usage"
            exit 2
        }
        set limitsPath [dict get $options -limits]
        set name [file tail $limitsPath]
        if {![regsub {\.limits\.toml$} $name "" name]} {
            set name [file rootname $name]
        }
        lappend jobs [list $name [dict get $options -predicted] [dict get $options -values] $limitsPath]
    }
    if {![llength $jobs]} {
        puts stderr $usage
        exit 2
    }

    if {[catch {predict::listed $pending} listed]} {
        puts stderr $listed
        exit 1
    }

    set status 0
    foreach job $jobs {
        lassign $job name predictedPath valuesPath limitsPath
        if {[catch {predict::compare $predictedPath $valuesPath $limitsPath} comparisons]} {
            puts stderr $comparisons
            set status 1
            continue
        }
        foreach item $comparisons {
            lassign $item figure corner expected measured error
            puts "predict: $name $figure $corner predicted $expected measured $measured error [predict::percent $error] %"
        }
        foreach {figure -} $predict::figures {
            lassign [predict::worst $comparisons $figure] corner error
            puts "worst: $name $figure $corner error [predict::percent $error] %"
        }
        lassign [predict::judge $name $comparisons $listed $pending] verdict lines
        foreach line $lines {
            puts $line
        }
        if {$verdict} {
            set status 1
        }
    }
    exit $status
}
