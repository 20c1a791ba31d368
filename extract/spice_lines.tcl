namespace eval spice_lines {}

# The logical lines of a SPICE text as line number and text, with comments and blank lines
# left out and each continuation joined to the line before it. Errors begin with prefix.
proc spice_lines::logical {text prefix} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        # ext2spice ends some lines with a comment such as '$ **FLOATING'
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$prefix:$number: a continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}
