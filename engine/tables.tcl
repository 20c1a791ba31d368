source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] leaf_table.tcl]

namespace eval tables {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder [file join $root build tables]
    variable temperatures {-40 27 85}

    # device: sweep deck, leaf cell, axes from outer to inner, and the leaf's fields of width
    # and length where they are not width and length
    variable devices {
        nmos_switch    {deck benches/devices/nmos_switch.sp    leaf nmos_finger    axes {vgs vds}}
        pmos_diode     {deck benches/devices/pmos_diode.sp     leaf pmos_finger    axes {vsd}}
        pmos_stack     {deck benches/devices/pmos_stack.sp     leaf pmos_finger    axes {vsd}}
        limiter_stack  {deck benches/devices/limiter_stack.sp  leaf limiter_stack  axes {vsd}}
        limiter_mirror {deck benches/devices/limiter_mirror.sp leaf limiter_sense  axes {vgs} fields {mirrorWidth mirrorLength}}
        limiter_sense  {deck benches/devices/limiter_sense.sp  leaf limiter_sense  axes {vgs}}
    }
    variable capacitances {cgg_f cjd_0v_f cjd_3v_f}
    variable modelHashes {}
    variable loaded {}

    # tables whose forward current has been found to rise, by path
    variable rising {}
}

proc tables::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "tables: unknown device '$name', expected one of [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $name]
}

proc tables::temperature {value} {
    variable temperatures
    if {[number::finite $value]} {
        foreach swept $temperatures {
            if {$value == $swept} {
                return $swept
            }
        }
    }
    error "tables: no table at $value C, the tables are swept at [join $temperatures {, }] C"
}

proc tables::process {name} {
    if {$name ni [corners::names process]} {
        error "tables: unknown process corner '$name', expected one of [join [corners::names process] {, }]"
    }
    corners::section process $name
    return $name
}

proc tables::path {name process temp} {
    variable folder
    return [file join $folder [Stem $name $process $temp].table]
}

proc tables::Stem {name process temp} {
    return $name-$process-[string map {- m} $temp]
}

# model, width and length in um of a device, from its leaf
proc tables::size {name} {
    variable root
    set definition [device $name]
    set leaf [dict get [leaf_table::load [file join $root layout leaf leaves.tcl]] [dict get $definition leaf]]
    set fields {width length}
    if {[dict exists $definition fields]} {
        set fields [dict get $definition fields]
    }
    return [dict create model [dict get $leaf device] \
        width [dict get $leaf [lindex $fields 0]] length [dict get $leaf [lindex $fields 1]]]
}

# sweep deck
proc tables::deck {name process temp} {
    variable root
    set definition [device $name]
    set size ".param w=[dict get [size $name] width]u l=[dict get [size $name] length]u"
    set lines [list "* $name at $process, $temp C" [corners::library process $process] ".temp $temp" $size]
    lappend lines {*}[spice::body [file join $root [dict get $definition deck]]] $size ".end"
    return "[join $lines \n]\n"
}

proc tables::Hash {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# key over the deck and the corner's model files
proc tables::key {name process temp} {
    return [Key [deck $name $process $temp] $process]
}

proc tables::Key {deck process} {
    variable modelHashes
    if {![dict exists $modelHashes $process]} {
        set files [corners::model_files $process]
        set sums {}
        foreach line [split [string trim [exec sha256sum {*}$files]] \n] {
            lassign $line sum file
            lappend sums "$sum [file tail $file]"
        }
        dict set modelHashes $process [join $sums \n]
    }
    return [Hash "$deck\n[dict get $modelHashes $process]"]
}

proc tables::Axis {figures prefix} {
    foreach part {start stop step} {
        set $part [dict get $figures ${prefix}_$part]
    }
    if {$step <= 0 || $stop <= $start} {
        error "tables: the sweep from $start to $stop in steps of $step is empty"
    }
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    return [list $start $step $count]
}

# table of a finished sweep
proc tables::Collect {name process temp folder figures key} {
    variable capacitances
    set where "$name at $process, $temp C"
    set definition [device $name]
    set axes {}
    set inner [Axis $figures inner]
    if {[llength [dict get $definition axes]] == 2} {
        dict set axes [lindex [dict get $definition axes] 0] [Axis $figures outer]
    }
    dict set axes [lindex [dict get $definition axes] end] $inner
    set expected 1
    dict for {axis values} $axes {
        set expected [expr {$expected * [lindex $values 2]}]
    }

    set data [file join $folder sweep.dat]
    if {[catch {open $data} channel]} {
        error "tables: $where: ngspice wrote no sweep.dat in $folder"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0 1] ne "id_a"} {
        error "tables: $where: $data does not begin with the header of id_a"
    }
    set values {}
    lassign $inner start step count
    set index 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 || ![number::finite [lindex $line 0]] || ![number::finite [lindex $line 1]]} {
            error "tables: $where: $data: cannot read line [expr {$index + 2}], '$line'"
        }
        set scale [expr {$start + ($index % $count) * $step}]
        if {abs([lindex $line 0] - $scale) > 1e-6} {
            error "tables: $where: $data: point [expr {$index + 1}] is at [lindex $line 0] V, expected $scale V"
        }
        lappend values [lindex $line 1]
        incr index
    }
    if {$index != $expected} {
        error "tables: $where: $data holds $index points, expected $expected"
    }

    set table [list device $name process $process temp $temp key $key axes $axes]
    foreach figure $capacitances {
        if {![dict exists $figures $figure] || ![number::finite [dict get $figures $figure]] || [dict get $figures $figure] <= 0} {
            error "tables: $where: ngspice printed no positive $figure"
        }
        dict set table $figure [dict get $figures $figure]
    }
    dict set table values $values
    return $table
}

proc tables::Write {table path} {
    variable capacitances
    set lines [list "rectgen device table"]
    foreach field {device process temp key} {
        lappend lines "$field [dict get $table $field]"
    }
    dict for {axis values} [dict get $table axes] {
        lappend lines "axis $axis $values"
    }
    foreach figure $capacitances {
        lappend lines "$figure [dict get $table $figure]"
    }
    set values [dict get $table values]
    lappend lines "values [llength $values]"
    for {set i 0} {$i < [llength $values]} {incr i 8} {
        lappend lines [join [lrange $values $i [expr {$i + 7}]]]
    }
    set text "[join $lines \n]\n"
    append text "end [Hash $text]\n"

    # Written beside and renamed, so that an interrupted write leaves no table behind.
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# The checksum only shows that the file is as written, so every number is still checked to be
# finite where it is read.
proc tables::read_file {path} {
    variable capacitances
    if {[catch {open $path} channel]} {
        error "tables: no table [file tail $path]"
    }
    set text [read $channel]
    close $channel
    set name [file tail $path]
    if {![regexp {^(.*\n)end ([0-9a-f]{64})\n$} $text -> body sum]} {
        error "tables: $name is truncated, it does not end with its checksum"
    }
    if {[Hash $body] ne $sum} {
        error "tables: $name is garbled, its checksum does not hold"
    }

    set lines [split [string trimright $body \n] \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {![string is list [lindex $lines $i]]} {
            error "tables: $name: line [expr {$i + 1}] cannot be read"
        }
    }
    if {[lindex $lines 0] ne "rectgen device table"} {
        error "tables: $name is not a device table"
    }
    set table {}
    set index 1
    foreach field {device process temp key} {
        set line [lindex $lines $index]
        if {[lindex $line 0] ne $field || [llength $line] != 2} {
            error "tables: $name: line [expr {$index + 1}] is not the field $field"
        }
        dict set table $field [lindex $line 1]
        incr index
    }

    # axes
    set definition [device [dict get $table device]]
    set expected 1
    foreach axis [dict get $definition axes] {
        set line [lindex $lines $index]
        lassign $line word label start step count
        if {$word ne "axis" || $label ne $axis || [llength $line] != 5 || ![string is double -strict $start]
                || ![string is double -strict $step] || ![string is integer -strict $count] || $count < 4} {
            error "tables: $name: line [expr {$index + 1}] is not the axis $axis"
        }
        Finite $name $index $start $step
        if {$step <= 0} {
            error "tables: $name: line [expr {$index + 1}] is not the axis $axis"
        }
        dict set table axes $axis [list $start $step $count]
        set expected [expr {$expected * $count}]
        incr index
    }

    # capacitances
    foreach figure $capacitances {
        set line [lindex $lines $index]
        if {[lindex $line 0] ne $figure || [llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "tables: $name: line [expr {$index + 1}] is not the figure $figure"
        }
        Finite $name $index [lindex $line 1]
        dict set table $figure [lindex $line 1]
        incr index
    }

    # currents
    set line [lindex $lines $index]
    if {[lindex $line 0] ne "values" || ![string is integer -strict [lindex $line 1]] || [lindex $line 1] != $expected} {
        error "tables: $name: line [expr {$index + 1}] does not announce $expected values"
    }
    set values {}
    foreach line [lrange $lines $index+1 end] {
        incr index
        foreach value $line {
            if {![string is double -strict $value]} {
                error "tables: $name: line [expr {$index + 1}]: '$value' is not a number"
            }
        }
        Finite $name $index {*}$line
        lappend values {*}$line
    }
    if {[llength $values] != $expected} {
        error "tables: $name holds [llength $values] values, expected $expected"
    }
    dict set table values $values
    return $table
}

proc tables::Finite {name index args} {
    foreach value $args {
        if {![number::finite $value]} {
            error "tables: $name: line [expr {$index + 1}] holds '$value', not a finite number"
        }
    }
}

# sweep of missing and stale tables
proc tables::build {args} {
    variable capacitances
    variable devices
    variable temperatures
    variable folder
    set options [dict merge [list -jobs [Cores]] $args]
    set runs {}
    set pending {}
    foreach name [dict keys $devices] {
        foreach process [corners::names process] {
            foreach temp $temperatures {
                set path [path $name $process $temp]
                set deck [deck $name $process $temp]
                set key [Key $deck $process]
                if {[file exists $path]} {
                    if {[catch {read_file $path} table]} {
                        puts "tables: sweeping anew, [string range $table [string length "tables: "] end]"
                    } elseif {[dict get $table key] eq $key} {
                        continue
                    } else {
                        puts "tables: sweeping anew, [file tail $path] was made from other models or another deck"
                    }
                }
                set run [file join $folder runs [Stem $name $process $temp]]
                file delete -force $run
                spice::prepare $run $deck
                set require [concat {inner_start inner_stop inner_step} $capacitances]
                if {[llength [dict get $devices $name axes]] == 2} {
                    lappend require outer_start outer_stop outer_step
                }
                lappend runs [list $run "$name $process $temp C" $require]
                lappend pending [list $name $process $temp $key]
            }
        }
    }
    if {![llength $runs]} {
        puts "tables: all [expr {[dict size $devices] * [llength [corners::names process]] * [llength $temperatures]}] tables are up to date in $folder"
        return 0
    }

    set results [spice::batch $runs [dict get $options -jobs] tables]
    foreach run $runs entry $pending figures $results {
        lassign $entry name process temp key
        Write [Collect $name $process $temp [lindex $run 0] $figures $key] [path $name $process $temp]
        file delete [file join [lindex $run 0] sweep.dat]
    }
    return [llength $runs]
}

proc tables::Cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# table for lookups
proc tables::load {name process temp} {
    variable loaded
    variable rising

    # A path already loaded was checked on its first load.
    set path [path $name $process $temp]
    if {[dict exists $loaded $path]} {
        return [dict get $loaded $path]
    }
    device $name
    process $process
    set temp [temperature $temp]
    set path [path $name $process $temp]
    if {[dict exists $loaded $path]} {
        return [dict get $loaded $path]
    }
    if {![file exists $path]} {
        error "tables: no table for $name at $process, $temp C; run bin/rectgen tables"
    }
    set table [read_file $path]
    dict unset rising $path
    foreach field {device process temp} value [list $name $process $temp] {
        if {[dict get $table $field] ne $value} {
            error "tables: [file tail $path] holds $field [dict get $table $field], expected $value"
        }
    }
    if {[dict get $table key] ne [key $name $process $temp]} {
        error "tables: [file tail $path] was made from other models or another deck; run bin/rectgen tables"
    }
    dict set loaded $path $table
    return $table
}

# cubic weights of the four points around a value
proc tables::Weights {axis value start step count} {
    set position [expr {($value - $start) / $step}]
    if {$position < -1e-9 || $position > $count - 1 + 1e-9} {
        set stop [expr {$start + ($count - 1) * $step}]
        error "tables: $axis $value V is outside the table, which runs from $start to [format %g $stop] V"
    }
    set first [expr {min(max(int(floor($position)) - 1, 0), $count - 4)}]
    set t [expr {$position - $first}]
    return [list $first [list \
        [expr {-($t - 1) * ($t - 2) * ($t - 3) / 6.0}] \
        [expr {$t * ($t - 2) * ($t - 3) / 2.0}] \
        [expr {-$t * ($t - 1) * ($t - 3) / 2.0}] \
        [expr {$t * ($t - 1) * ($t - 2) / 6.0}]]]
}

# current of one finger at {axis value ...}
proc tables::current {name process temp point} {
    set table [load $name $process $temp]
    set axes [dict get $table axes]

    # one axis, given alone
    if {[dict size $axes] == 1 && [dict size $point] == 1} {
        lassign $point axis value
        if {[dict exists $axes $axis] && [number::finite $value]} {
            lassign [dict get $axes $axis] start step count
            lassign [Weights $axis $value $start $step $count] first weights
            set values [dict get $table values]
            set sum 0.0
            foreach weight $weights offset {0 1 2 3} {
                set sum [expr {$sum + $weight * [lindex $values [expr {$first + $offset}]]}]
            }
            return $sum
        }
    }

    foreach axis [dict keys $point] {
        if {![dict exists $axes $axis]} {
            error "tables: $name has no axis $axis, its axes are [join [dict keys $axes] {, }]"
        }
    }
    set places {}
    set strides {}
    set stride 1
    foreach axis [lreverse [dict keys $axes]] {
        if {![dict exists $point $axis]} {
            error "tables: $name needs a value of $axis"
        }
        set value [dict get $point $axis]
        if {![number::finite $value]} {
            error "tables: $name: $axis '$value' is not a number"
        }
        lassign [dict get $axes $axis] start step count
        set places [linsert $places 0 [Weights $axis $value $start $step $count]]
        set strides [linsert $strides 0 $stride]
        set stride [expr {$stride * $count}]
    }

    set values [dict get $table values]
    if {[llength $places] == 1} {
        lassign [lindex $places 0] first weights
        set sum 0.0
        foreach weight $weights offset {0 1 2 3} {
            set sum [expr {$sum + $weight * [lindex $values [expr {$first + $offset}]]}]
        }
        return $sum
    }
    lassign [lindex $places 0] outerFirst outerWeights
    lassign [lindex $places 1] innerFirst innerWeights
    set outerStride [lindex $strides 0]
    set sum 0.0
    foreach outerWeight $outerWeights i {0 1 2 3} {
        set base [expr {($outerFirst + $i) * $outerStride + $innerFirst}]
        foreach innerWeight $innerWeights j {0 1 2 3} {
            set sum [expr {$sum + $outerWeight * $innerWeight * [lindex $values [expr {$base + $j}]]}]
        }
    }
    return $sum
}

proc tables::figure {name process temp figure} {
    variable capacitances
    if {$figure ni $capacitances} {
        error "tables: unknown figure '$figure', expected one of [join $capacitances {, }]"
    }
    return [dict get [load $name $process $temp] $figure]
}

# the devices swept along one voltage, whose drop at a current is found
proc tables::diodes {} {
    variable devices
    set names {}
    dict for {name definition} $devices {
        if {[llength [dict get $definition axes]] == 1} {
            lappend names $name
        }
    }
    return $names
}

proc tables::Either {words} {
    if {[llength $words] < 2} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# the forward sweep of a single-axis table: axis, start, step, count, the index of the first
# point above 0 V and the currents from there
proc tables::Forward {name process temp} {
    set table [load $name $process $temp]
    set axis [lindex [dict get [device $name] axes] 0]
    lassign [dict get $table axes $axis] start step count
    set first [expr {max(0, int(floor(-$start / $step + 1e-6)) + 1)}]
    set forward [lrange [dict get $table values] $first end]
    if {[llength $forward] < 2} {
        error "tables: $name: [file tail [path $name $process $temp]] holds less than two points above 0 V"
    }
    return [list $axis $start $step $count $first $forward]
}

# the least and greatest forward currents that a drop is found for
proc tables::span {name process temp} {
    if {$name ni [diodes]} {
        error "tables: a drop is found for [Either [diodes]] only, not for '$name'"
    }
    set forward [lindex [Forward $name $process $temp] end]
    return [list [lindex $forward 0] [lindex $forward end]]
}

# the top of the sweep of one axis
proc tables::top {name process temp axis} {
    set axes [dict get [load $name $process $temp] axes]
    if {![dict exists $axes $axis]} {
        error "tables: $name has no axis $axis, its axes are [join [dict keys $axes] {, }]"
    }
    lassign [dict get $axes $axis] start step count
    return [expr {$start + ($count - 1) * $step}]
}

# Between 0 V and the first sweep point above it the current is leakage of either sign, so the
# forward range starts at that point. The bisection needs the current to rise over the range.
proc tables::drop {name process temp current} {
    variable rising
    if {$name ni [diodes]} {
        error "tables: a drop is found for [Either [diodes]] only, not for '$name'"
    }
    if {![number::finite $current] || $current <= 0} {
        error "tables: $name: the forward current must be a positive number, got '$current'"
    }
    lassign [Forward $name $process $temp] axis start step count first forward
    set file [file tail [path $name $process $temp]]
    set path [path $name $process $temp]
    if {![dict exists $rising $path]} {
        for {set i 1} {$i < [llength $forward]} {incr i} {
            if {[lindex $forward $i] <= [lindex $forward $i-1]} {
                set voltage [expr {$start + ($first + $i) * $step}]
                error [format "tables: %s: the forward current of %s falls to %s A at %g V" $name $file [lindex $forward $i] $voltage]
            }
        }
        dict set rising $path 1
    }

    set least [lindex $forward 0]
    set most [lindex $forward end]
    if {$current < $least || $current > $most} {
        error [format "tables: %s: %s A is outside the table %s, which holds %.4g A at %g V to %.4g A at %g V" \
            $name $current $file $least [expr {$start + $first * $step}] $most [expr {$start + ($count - 1) * $step}]]
    }

    # the sweep step that holds the current, then bisection inside it
    set below 0
    set above [expr {[llength $forward] - 1}]
    while {$above - $below > 1} {
        set middle [expr {($below + $above) / 2}]
        if {[lindex $forward $middle] < $current} {
            set below $middle
        } else {
            set above $middle
        }
    }
    set low [expr {$start + ($first + $below) * $step}]
    set high [expr {$start + ($first + $above) * $step}]
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[current $name $process $temp [list $axis $middle]] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}
