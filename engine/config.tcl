source [file join [file dirname [file normalize [info script]]] number.tcl]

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
    variable examples {Hz 6.78MHz A 2mA V 3.0V ohm 200ohm Ohm 200Ohm F 20nF}
    variable numeral {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
}

proc config::read {path} {
    variable fields
    variable numeral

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
            set text [join [lrange $words 1 end]]
            if {[llength $words] == 3 && [regexp "^$numeral\$" [lindex $words 1]] && [regexp {^[A-Za-z]} [lindex $words 2]]} {
                Parse $text [unit $field] $where
            }
            error "$where: expected one value, got '$text'"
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
        set value [Parse $text $unit $where]
        if {$value == 0} {
            error "$where: '$text' is zero"
        }
        if {$value < 0} {
            error "$where: '$text' is negative"
        }
        if {$value < [Parse $bottom $unit $where] || $value > [Parse $top $unit $where]} {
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
    return [Parse $text $unit config]
}

proc config::unit {field} {
    variable fields
    foreach {name unit bottom top} $fields {
        if {$name eq $field} {
            return $unit
        }
    }
    error "config: unknown field $field, expected one of [join [Names] {, }]"
}

# A value in engineering form, with the prefix that puts the number between 1 and 1000.
proc config::engineering {value unit} {
    variable prefixes
    if {![number::finite $value]} {
        error "config: '$value' is not a finite number"
    }
    if {$value == 0} {
        return "0 $unit"
    }
    set power [expr {min(9, max(-15, 3 * int(floor(log10(abs($value)) / 3.0))))}]
    set mantissa [format %.6g [expr {$value / double("1e$power")}]]
    if {abs($mantissa) >= 1000 && $power < 9} {
        incr power 3
        set mantissa [format %.6g [expr {$value / double("1e$power")}]]
    }
    set prefix ""
    dict for {symbol exponent} $prefixes {
        if {$exponent == $power} {
            set prefix $symbol
        }
    }
    return "$mantissa $prefix$unit"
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
proc config::Parse {text unit where} {
    variable prefixes
    variable units
    if {![regexp {^([+-]?)([0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE]([+-]?[0-9]+))?(.*)$} $text \
            -> sign mantissa exponent suffix]} {
        error "$where: '$text' does not start with a number"
    }
    set written [string range $text 0 end-[string length $suffix]]
    set accepted [expr {$unit eq "ohm" ? {ohm Ohm} : [list $unit]}]
    if {[regexp {^\s+([A-Za-z]\S*)$} $suffix -> after]} {
        error "$where: '$text' has a space before its unit, write $written$after, no space"
    }

    # prefix and unit
    set scale 0
    if {$suffix ni $accepted} {
        if {$suffix eq "" || [dict exists $prefixes $suffix]} {
            error "$where: '$text' has no unit, expected $unit"
        }
        set prefix [string index $suffix 0]
        set rest [string range $suffix 1 end]
        if {$rest in $accepted} {
            if {![dict exists $prefixes $prefix]} {
                error "$where: '$text' has the unknown prefix $prefix, [Accepted]"
            }
            set scale [dict get $prefixes $prefix]
        } elseif {$suffix in $units || ([dict exists $prefixes $prefix] && $rest in $units)} {
            error "$where: '$text' is in [expr {$suffix in $units ? $suffix : $rest}], expected $unit"
        } else {
            Misspelt $text $written $suffix $unit $where
            error "$where: '$text' does not end in the unit $unit"
        }
    }

    set power [expr {$exponent eq "" ? $scale : [scan $exponent %d] + $scale}]
    return [expr {double("$sign${mantissa}e$power")}]
}

proc config::Accepted {} {
    variable prefixes
    set symbols [dict keys $prefixes]
    return "the prefixes are [join [lrange $symbols 0 end-1] {, }] and [lindex $symbols end]"
}

# A unit in the wrong case, or the unit after something that is neither number nor prefix.
proc config::Misspelt {text written suffix unit where} {
    variable prefixes
    variable examples
    set prefix [string index $suffix 0]
    set rest [string range $suffix 1 end]

    # case
    if {[string equal -nocase $suffix $unit]} {
        error "$where: '$text': unit $unit is case sensitive, write $written$unit"
    }
    if {[string equal -nocase $rest $unit]} {
        if {![dict exists $prefixes $prefix]} {
            error "$where: '$text': unit $unit is case sensitive and $prefix is no prefix, [Accepted]"
        }
        set hint [expr {$prefix eq "m" ? ", m is milli and M is mega" : ""}]
        error "$where: '$text': unit $unit is case sensitive, write $written$prefix$unit$hint"
    }

    # garbled number
    foreach spelling [expr {$unit eq "ohm" ? {ohm Ohm} : [list $unit]}] {
        if {[string match *$spelling $suffix] && [string length $suffix] > [string length $spelling] + 1} {
            error "$where: '$text' is not a number with its unit, write a number such as 2, 0.5 or\
                1.5e-3, then a prefix if any and $unit, with no space, as in [dict get $examples $unit]"
        }
    }
}
