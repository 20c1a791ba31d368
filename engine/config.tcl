namespace eval config {
    # field, unit, bottom and top of its range
    # The amplitude is the source's open-circuit peak differential amplitude, and the source
    # resistance is split equally between the two legs. The amplitude stops at the 5.0 V top of
    # the operating range, and the target output at the 3.3 V rating of the hv devices.
    variable fields {
        carrier            Hz   100kHz  50MHz
        load               A    1uA     10mA
        amplitude          V    1.0V    5.0V
        source_resistance  ohm  1ohm    10kohm
        reservoir          F    100pF   10uF
        target_output      V    0.5V    3.3V
    }
    variable prefixes {f -15 p -12 n -9 u -6 m -3 k 3 M 6 G 9}
    variable units {Hz A V ohm Ohm F}
}

proc config::read {path} {
    variable fields

    # file
    if {[catch {open $path} channel]} {
        error "config: $path: cannot read the file"
    }
    set status [catch {::read $channel} text]
    close $channel
    if {$status} {
        error "config: $path: cannot read the file"
    }
    if {[string trim $text] eq ""} {
        error "config: $path: the file is empty"
    }

    # lines
    set given {}
    set lineOf {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set field [lindex $words 0]
        set where "config: $path: field $field"
        if {$field ni [Names]} {
            error "$where: unknown, on line $number, expected one of [join [Names] {, }]"
        }
        if {[dict exists $given $field]} {
            error "$where: given twice, on lines [dict get $lineOf $field] and $number"
        }
        if {[llength $words] == 1} {
            error "$where: no value, on line $number"
        }
        if {[llength $words] > 2} {
            error "$where: expected one value, got '[join [lrange $words 1 end]]'"
        }
        dict set given $field [lindex $words 1]
        dict set lineOf $field $number
    }

    # values
    set config [dict create name [file tail $path]]
    foreach {field unit bottom top} $fields {
        set where "config: $path: field $field"
        if {![dict exists $given $field]} {
            error "$where: missing"
        }
        set text [dict get $given $field]
        if {[catch {Parse $text $unit} value]} {
            error "$where: $value"
        }
        if {$value == 0} {
            error "$where: '$text' is zero"
        }
        if {$value < 0} {
            error "$where: '$text' is negative"
        }
        if {$value < [Parse $bottom $unit] || $value > [Parse $top $unit]} {
            error "$where: '$text' is out of range, $bottom to $top"
        }
        dict set config $field $value
    }
    return $config
}

proc config::value {text unit} {
    variable units
    if {$unit ni $units} {
        error "config: unknown unit $unit, expected one of [join $units {, }]"
    }
    if {[catch {Parse $text $unit} value]} {
        error "config: $value"
    }
    return $value
}

proc config::Names {} {
    variable fields
    set names {}
    foreach {field unit bottom top} $fields {
        lappend names $field
    }
    return $names
}

# The number is rebuilt as text with the prefix folded into its exponent, so that 6.78MHz
# reads as the same double as 6.78e6.
proc config::Parse {text unit} {
    variable prefixes
    variable units
    if {![regexp {^([+-]?)([0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE]([+-]?[0-9]+))?(.*)$} $text \
            -> sign mantissa exponent suffix]} {
        error "'$text' does not start with a number"
    }
    set accepted [expr {$unit eq "ohm" ? {ohm Ohm} : [list $unit]}]

    # prefix and unit
    set scale 0
    if {$suffix ni $accepted} {
        if {$suffix eq "" || [dict exists $prefixes $suffix]} {
            error "'$text' has no unit, expected $unit"
        }
        set prefix [string index $suffix 0]
        set rest [string range $suffix 1 end]
        if {$rest in $accepted} {
            if {![dict exists $prefixes $prefix]} {
                error "'$text' has the unknown prefix $prefix"
            }
            set scale [dict get $prefixes $prefix]
        } elseif {$suffix in $units || ([dict exists $prefixes $prefix] && $rest in $units)} {
            error "'$text' is in [expr {$suffix in $units ? $suffix : $rest}], expected $unit"
        } else {
            error "'$text' does not end in the unit $unit"
        }
    }

    set power [expr {$exponent eq "" ? $scale : [scan $exponent %d] + $scale}]
    return [expr {double("$sign${mantissa}e$power")}]
}
