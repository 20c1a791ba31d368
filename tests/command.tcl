# exit code and output of bin/rectgen
proc rectgen {args} {
    global root
    set status [catch {exec tclsh [file join $root bin rectgen] {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}
