namespace eval magic {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Magic 8.3 reports an unread or garbled cell with one of these lines and then goes on
    # with what it did read, or with an empty cell, and exits 0. The first seven were seen
    # on planted leaves and GDS files, the last three are taken from Magic's own messages.
    variable unread {
        {^(File|Cell) .+ couldn't be read}
        {^File .+ contained format error}
        {^Malformed (or illegal )?"\w+" line}
        {^Unrecognized layer \(type\) name}
        {^Cell \S+ has technology ".*", but current technology is}
        {^Failure to read entire subtree}
        {^Error while reading cell}
        {^Expected "use" line but saw}
        {^Skipping bad }
        {^Cell ".*" is used but not defined in this file}
    }
}

# lines of a log that report a cell not read, as {number line}
proc magic::unread {text} {
    variable unread
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        foreach pattern $unread {
            if {[regexp -- $pattern [string trimleft $line]]} {
                lappend found [list $number $line]
                break
            }
        }
    }
    return $found
}

proc magic::check_log {path {text ""}} {
    if {$text eq ""} {
        if {[catch {open $path} channel]} {
            error "magic: cannot read the log $path"
        }
        set text [read $channel]
        close $channel
    }
    set found [unread $text]
    if {[llength $found]} {
        set lines {}
        foreach item [lrange $found 0 19] {
            lassign $item number line
            lappend lines "$path:$number: $line"
        }
        if {[llength $found] > 20} {
            lappend lines "... and [expr {[llength $found] - 20}] more such lines"
        }
        error "magic: the log $path reports what Magic could not read:\n[join $lines \n]"
    }
    return
}

proc magic::rcfile {} {
    global env
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $kit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} {
        error "magic: no start-up file $rc"
    }
    return $rc
}

# Run a Magic script in batch in its own folder and return its log. Input comes from
# /dev/null so that a script that never quits ends instead of waiting.
proc magic::run {folder script} {
    file mkdir $folder
    set file [file join $folder run.tcl]
    set channel [open $file w]
    puts $channel $script
    puts $channel "quit -noprompt"
    close $channel

    set log [file join $folder magic.log]
    set status [catch {
        exec magic -dnull -noconsole -rcfile [rcfile] $file </dev/null >$log 2>@1
    } message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "magic: $file failed: $message\n[join [lrange [split $text \n] end-20 end] \n]"
    }
    check_log $log $text
    return $text
}

# devices of a cell as Magic extracts them: a list of {model w_um l_um}
proc magic::devices {cell folder} {
    variable root
    set leaf [file join $root layout leaf]
    set test [file join $root layout test]
    set out [file join $folder $cell.spice]
    file delete $out
    run $folder [join [list \
        "addpath $leaf" "addpath $test" "load $cell" "select top cell" \
        "extract path $folder" "extract all" "ext2spice lvs" \
        "ext2spice -p $folder -o $out"] \n]
    if {![file exists $out]} {
        error "magic: no netlist of $cell in $folder"
    }
    set channel [open $out]
    set lines [split [read $channel] \n]
    close $channel

    set devices {}
    foreach line $lines {
        if {![string match {X*} $line] || ![regexp {\ssg13_} $line]} continue
        if {![regexp {\s(sg13_\w+)\s.*\sw=([0-9.e+-]+)u\s+l=([0-9.e+-]+)u} $line -> model w l]} {
            error "magic: cannot read the device line '$line'"
        }
        lappend devices [list $model $w $l]
    }
    return $devices
}

# A layout flattened into one .mag file, for the ring check. Leaves are searched for in
# the folders of paths, layout/leaf unless given.
proc magic::flatten {layout folder {paths ""}} {
    variable root
    if {[llength [info level 0]] < 4} {
        set paths [list [file join $root layout leaf]]
    }
    set layout [file normalize $layout]
    if {![file exists $layout]} {
        error "magic: no layout $layout"
    }
    set flat [file rootname [file tail $layout]]_flat
    file delete [file join $folder $flat.mag]
    set lines {}
    foreach path $paths {
        lappend lines "addpath [file normalize $path]"
    }
    lappend lines "load [file rootname $layout]" "flatten $flat" "load $flat" "save [file join $folder $flat]"
    run $folder [join $lines \n]
    set path [file join $folder $flat.mag]
    if {![file exists $path]} {
        error "magic: $layout was not flattened into $path"
    }
    return $path
}

# command: tclsh engine/magic.tcl -log LOG ?LOG ...? fails when a log reports what Magic
# could not read
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "-log" || [llength $argv] < 2} {
        puts stderr "usage: tclsh engine/magic.tcl -log LOG ?LOG ...?"
        exit 2
    }
    set status 0
    foreach path [lrange $argv 1 end] {
        if {[catch {magic::check_log $path} message]} {
            puts stderr $message
            set status 1
        }
    }
    exit $status
}
