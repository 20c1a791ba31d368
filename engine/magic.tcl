namespace eval magic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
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

# a layout flattened into one .mag file, for the ring check
proc magic::flatten {layout folder} {
    variable root
    set layout [file normalize $layout]
    if {![file exists $layout]} {
        error "magic: no layout $layout"
    }
    set flat [file rootname [file tail $layout]]_flat
    file delete [file join $folder $flat.mag]
    run $folder [join [list \
        "addpath [file join $root layout leaf]" \
        "load [file rootname $layout]" "flatten $flat" "load $flat" "save [file join $folder $flat]"] \n]
    set path [file join $folder $flat.mag]
    if {![file exists $path]} {
        error "magic: $layout was not flattened into $path"
    }
    return $path
}
