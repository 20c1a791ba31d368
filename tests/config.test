package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine config.tcl]
source [file join $root tests command.tcl]
source [file join $root engine spice.tcl]
source [file join $root tests limits.tcl]
set cases [file join $root tests cases config]
set work [file join $root build tests config]
file delete -force $work
file mkdir $work

# Numbers are compared as doubles and everything else as text, so that a failure still
# prints the values that were read.
proc same {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {$want != $got} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch same same

# implant-6m78 with one field replaced, or left out when the value is empty
set base {
    carrier            6.78MHz
    load               2mA
    amplitude          3.0V
    source_resistance  200ohm
    reservoir          20nF
    target_output      2.0V
}

proc variant {name field value} {
    global base work
    set lines {}
    foreach {key given} $base {
        if {$key ne $field} {
            lappend lines "$key $given"
        } elseif {$value ne ""} {
            lappend lines "$key $value"
        }
    }
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# configurations
test config-1.1 {implant-6m78 reads to its numbers in SI units} -body {
    config::read [file join $root configs implant-6m78]
} -match same -result {name implant-6m78 carrier 6.78e6 load 2e-3 amplitude 3.0
    source_resistance 200.0 reservoir 20e-9 target_output 2.0}

test config-1.2 {tag-13m56 reads to its numbers in SI units} -body {
    config::read [file join $root configs tag-13m56]
} -match same -result {name tag-13m56 carrier 13.56e6 load 0.5e-3 amplitude 3.0
    source_resistance 200.0 reservoir 20e-9 target_output 2.0}

test config-1.3 {bench-1m reads to its numbers in SI units} -body {
    config::read [file join $root configs bench-1m]
} -match same -result {name bench-1m carrier 1e6 load 2e-3 amplitude 3.0
    source_resistance 200.0 reservoir 33e-9 target_output 2.0}

test config-1.4 {comments, blank lines, loose spacing and other spellings read to the same numbers} -body {
    config::read [file join $cases spellings]
} -match same -result {name spellings carrier 6.78e6 load 2e-3 amplitude 3.0
    source_resistance 200.0 reservoir 20e-9 target_output 2.0}

# signoff corners
set number 0
foreach name {implant-6m78 tag-13m56 bench-1m} {
    foreach corner {tt ss_cold ff_hot} {
        test config-2.[incr number] "the $corner corner of $name holds the configuration's numbers" -body {
            set config [config::read [file join $root configs $name]]
            set limits [file join $root signoff $name.limits.toml]
            set params [spice::corner_params $limits $corner]
            foreach table [tables corner] {
                if {[dict get $table name] eq $corner} {
                    dict set params vdd [dict get $table vdd]
                }
            }
            set found {}
            foreach {param field} {
                fcarrier carrier iload load rsource source_resistance creservoir reservoir vdd amplitude
            } {
                set want [dict get $config $field]
                set got [dict get $params $param]
                lappend found $param [expr {abs($got - $want) <= 1e-9 * abs($want) ? "equal" : "$got against $want"}]
            }
            set found
        } -result {fcarrier equal iload equal rsource equal creservoir equal vdd equal}
    }
}

# limits of each field
#   field              garbled      zero   negative   below    bottom  top     above
set ranges {
    carrier            MHz          0Hz    -6.78MHz   99kHz    100kHz  50MHz   50.1MHz
    load               2mV          0mA    -2mA       0.99uA   1uA     10mA    10.1mA
    amplitude          3.0          0V     -3.0V      0.99V    1.0V    5.0V    5.01V
    source_resistance  200xohm      0ohm   -200ohm    0.99ohm  1ohm    10kohm  10.1kohm
    reservoir          20nF5        0nF    -20nF      99pF     100pF   10uF    10.1uF
    target_output      {2.0V 2.1V}  0V     -2.0V      0.49V    0.5V    3.3V    3.31V
}

# values accepted at and just inside the ends, each with its number in SI units
set accepted {
    carrier            {100kHz 100e3    101kHz 101e3    49.9MHz 49.9e6   50MHz 50e6}
    load               {1uA 1e-6        1.01uA 1.01e-6  9.9mA 9.9e-3     10mA 10e-3}
    amplitude          {1.0V 1.0        1.01V 1.01      4.99V 4.99       5.0V 5.0}
    source_resistance  {1ohm 1.0        1.01ohm 1.01    9.9kohm 9.9e3    10kohm 10e3}
    reservoir          {100pF 100e-12   101pF 101e-12   9.9uF 9.9e-6     10uF 10e-6}
    target_output      {0.5V 0.5        0.51V 0.51      3.29V 3.29       3.3V 3.3}
}

set number 0
foreach {field garbled zero negative below bottom top above} $ranges {
    incr number

    test config-3.$number "$field: a file without it is refused" -body {
        config::read [variant $field-missing $field ""]
    } -returnCodes error -match regexp -result "^config: .*/$field-missing: field $field: missing\$"

    test config-4.$number "$field: the garbled value '$garbled' is refused" -body {
        config::read [variant $field-garbled $field $garbled]
    } -returnCodes error -match regexp -result "^config: .*/$field-garbled: field $field: \\S"

    test config-5.$number "$field: zero is refused as zero" -body {
        config::read [variant $field-zero $field $zero]
    } -returnCodes error -match regexp -result "^config: .*/$field-zero: field $field: '$zero' is zero\$"

    test config-6.$number "$field: a negative value is refused as negative" -body {
        config::read [variant $field-negative $field $negative]
    } -returnCodes error -match regexp  -result "^config: .*/$field-negative: field $field: '$negative' is negative\$"

    test config-7.$number "$field: $above, just above the top, is refused" -body {
        config::read [variant $field-above $field $above]
    } -returnCodes error -match regexp  -result "^config: .*/$field-above: field $field: '$above' is out of range, $bottom to $top\$"

    test config-8.$number "$field: $below, just below the bottom, is refused" -body {
        config::read [variant $field-below $field $below]
    } -returnCodes error -match regexp  -result "^config: .*/$field-below: field $field: '$below' is out of range, $bottom to $top\$"

    set values [dict get $accepted $field]
    test config-9.$number "$field: [join [dict keys $values] {, }] at and just inside the ends are accepted" -body {
        lmap text [dict keys $values] {
            dict get [config::read [variant $field-inside $field $text]] $field
        }
    } -match same -result [dict values $values]
}

# files
test config-10.1 {an unknown field is refused} -body {
    config::read [file join $cases unknown_field]
} -returnCodes error -match regexp -result {^config: .*/unknown_field: field frequency: unknown, on line 7}

test config-10.2 {a field given twice is refused} -body {
    config::read [file join $cases twice]
} -returnCodes error -match regexp -result {^config: .*/twice: field load: given twice, on lines 2 and 7$}

test config-10.3 {a load in volts is refused} -body {
    config::read [file join $cases wrong_unit]
} -returnCodes error -match regexp -result {^config: .*/wrong_unit: field load: '2mV' is in V, expected A$}

test config-10.4 {an unknown prefix is refused} -body {
    config::read [file join $cases unknown_prefix]
} -returnCodes error -match regexp \
    -result {^config: .*/unknown_prefix: field reservoir: '20xF' has the unknown prefix x, the prefixes are f, p, n, u, m, k, M and G$}

test config-10.5 {a field without a value is refused} -body {
    config::read [file join $cases no_value]
} -returnCodes error -match regexp -result {^config: .*/no_value: field load: no value, on line 2$}

test config-10.6 {a missing file is refused} -body {
    config::read [file join $cases nothing]
} -returnCodes error -match regexp -result {^config: .*/nothing: cannot read the file$}

test config-10.7 {an empty file is refused} -body {
    config::read [file join $cases empty]
} -returnCodes error -match regexp -result {^config: .*/empty: the file is empty$}

test config-10.8 {a file of comments only is refused at its first missing field} -body {
    config::read [file join $cases comments_only]
} -returnCodes error -match regexp -result {^config: .*/comments_only: field carrier: missing$}

test config-10.9 {a folder is refused as unreadable} -body {
    config::read $cases
} -returnCodes error -match regexp -result {^config: .*/config: cannot read the file$}

# engineering numbers
test config-11.1 {prefixes scale by their power of ten, and m and M differ} -body {
    lmap {text unit} {1fF F 1pF F 1nF F 1uF F 1mF F 1F F 1kHz Hz 1MHz Hz 1GHz Hz} {
        config::value $text $unit
    }
} -match same -result {1e-15 1e-12 1e-9 1e-6 1e-3 1.0 1e3 1e6 1e9}

test config-11.2 {a mantissa with an exponent, a bare point and Ohm are read} -body {
    list [config::value 6.78e6Hz Hz] [config::value 1.5e-3kHz Hz] [config::value .5V V] \
        [config::value 1.5kOhm ohm] [config::value 1.5kohm ohm]
} -match same -result {6.78e6 1.5 0.5 1500.0 1500.0}

test config-11.3 {each garbled form is refused with its reason} -body {
    lmap {text unit} {MHz Hz 3.0 V 2m A 2mV A 20xF F 20nF5 F 2mAx A 1e3 Hz} {
        catch {config::value $text $unit} message
        set message
    }
} -result {{config: 'MHz' does not start with a number} {config: '3.0' has no unit, expected V}\
    {config: '2m' has no unit, expected A} {config: '2mV' is in V, expected A}\
    {config: '20xF' has the unknown prefix x, the prefixes are f, p, n, u, m, k, M and G}\
    {config: '20nF5' does not end in the unit F}\
    {config: '2mAx' does not end in the unit A} {config: '1e3' has no unit, expected Hz}}

test config-11.4 {an unknown unit is refused} -body {
    config::value 2mW W
} -returnCodes error -result {config: unknown unit W, expected one of Hz, A, V, ohm, Ohm, F}

# messages that say what is expected
test config-13.1 {a load written with a space before its unit is refused, naming the form without it} -body {
    config::read [file join $cases spaced_unit]
} -returnCodes error -match regexp \
    -result {^config: .*/spaced_unit: field load: '2 mA' has a space before its unit, write 2mA, no space$}

test config-13.2 {a carrier with its unit in the wrong case is refused, naming the right case} -body {
    config::read [file join $cases wrong_case]
} -returnCodes error -match regexp \
    -result {^config: .*/wrong_case: field carrier: '6.78Mhz': unit Hz is case sensitive, write 6.78MHz$}

test config-13.3 {a garbled number is refused with the form of a number and its unit} -body {
    config::read [file join $cases garbled_number]
} -returnCodes error -match regexp -result {^config: .*/garbled_number: field load: '2.xmA' is not a number with\
    its unit, write a number such as 2, 0.5 or 1.5e-3, then a prefix if any and A, with no space, as in 2mA$}

test config-13.4 {each spacing, case and garbled form is refused with what is expected} -body {
    lmap {text unit} {{2 A} A {6.78 MHz} Hz 6.78mhz Hz 3.0v V 200OHM ohm 20Nf F 2..5mA A 1,5kOhm ohm} {
        catch {config::value $text $unit} message
        set message
    }
} -result {{config: '2 A' has a space before its unit, write 2A, no space}\
    {config: '6.78 MHz' has a space before its unit, write 6.78MHz, no space}\
    {config: '6.78mhz': unit Hz is case sensitive, write 6.78mHz, m is milli and M is mega}\
    {config: '3.0v': unit V is case sensitive, write 3.0V}\
    {config: '200OHM': unit ohm is case sensitive, write 200ohm}\
    {config: '20Nf': unit F is case sensitive and N is no prefix, the prefixes are f, p, n, u, m, k, M and G}\
    {config: '2..5mA' is not a number with its unit, write a number such as 2, 0.5 or 1.5e-3, then a prefix if any and A, with no space, as in 2mA}\
    {config: '1,5kOhm' is not a number with its unit, write a number such as 2, 0.5 or 1.5e-3, then a prefix if any and ohm, with no space, as in 200ohm}}

test config-13.5 {the forms next to the refused ones are read} -body {
    list [config::value 2A A] [config::value 6.78MHz Hz] [config::value 2.mA A] [config::value 200Ohm ohm] \
        [config::value 2MA A]
} -match same -result {2.0 6.78e6 2e-3 200.0 2e6}

test config-13.6 {two values on a line are refused as two values, not as a spaced unit} -body {
    config::read [variant two_values target_output {2.0V 2.1V}]
} -returnCodes error -match regexp -result {^config: .*/two_values: field target_output: expected one value, got '2.0V 2.1V'$}

test config-13.7 {a number split by a space is not taken for a spaced unit} -body {
    list [catch {config::value {2 5} A} message] $message
} -result {1 {config: '2 5' does not end in the unit A}}

test config-13.8 {a carrier and a reservoir written with a space before the unit are refused} -body {
    lmap {field value} {carrier {6.78 MHz} reservoir {20 nF}} {
        catch {config::read [variant spaced_$field $field $value]} message
        regsub {^config: .*/spaced_} $message {} message
        set message
    }
} -result {{carrier: field carrier: '6.78 MHz' has a space before its unit, write 6.78MHz, no space} {reservoir: field reservoir: '20 nF' has a space before its unit, write 20nF, no space}}

# engineering form
test config-14.1 {values print with the prefix that puts the number between 1 and 1000} -body {
    lmap {value unit} {6.78e6 Hz 13.56e6 Hz 2e-3 A 0.5e-3 A 3.0 V 200.0 ohm 10e3 ohm 20e-9 F 33e-9 F 1e-15 F 0 V} {
        config::engineering $value $unit
    }
} -result {{6.78 MHz} {13.56 MHz} {2 mA} {500 uA} {3 V} {200 ohm} {10 kohm} {20 nF} {33 nF} {1 fF} {0 V}}

test config-14.2 {values just below and at 1000 of a prefix move to the next prefix} -body {
    lmap {value unit} {999.9e-6 A 0.99999999e-3 A 1e-3 A 999.9e3 Hz 1e6 Hz} {
        config::engineering $value $unit
    }
} -result {{999.9 uA} {1 mA} {1 mA} {999.9 kHz} {1 MHz}}

test config-14.3 {a value that is not finite is refused} -body {
    lmap value {nan inf -inf 1e400 x} {
        catch {config::engineering $value V} message
        set message
    }
} -result {{config: 'nan' is not a finite number} {config: 'inf' is not a finite number}\
    {config: '-inf' is not a finite number} {config: '1e400' is not a finite number} {config: 'x' is not a finite number}}

test config-14.4 {each printed field of each configuration reads back to the same number} -body {
    set misses {}
    foreach name {implant-6m78 tag-13m56 bench-1m} {
        set config [config::read [file join $root configs $name]]
        dict for {field value} [dict remove $config name] {
            set text [config::engineering $value [config::unit $field]]
            set again [config::value [string map {" " ""} $text] [config::unit $field]]
            if {abs($again - $value) > 1e-12 * abs($value)} {
                lappend misses "$name $field: $text reads as $again, not $value"
            }
        }
    }
    set misses
} -result {}

test config-14.5 {an unknown field has no unit} -body {
    config::unit frequency
} -returnCodes error -result {config: unknown field frequency, expected one of carrier, load, amplitude, source_resistance, reservoir, target_output}

# command line

test config-12.1 {rectgen config prints a configuration in engineering units} -body {
    rectgen config [file join $root configs implant-6m78]
} -result {0 {name = implant-6m78
carrier = 6.78 MHz
load = 2 mA
amplitude = 3 V
source_resistance = 200 ohm
reservoir = 20 nF
target_output = 2 V}}

test config-12.2 {rectgen config ends with a message naming the garbled field} -body {
    rectgen config [file join $cases wrong_unit]
} -match glob -result {1 {rectgen: config: */wrong_unit: field load: '2mV' is in V, expected A}}

cleanupTests
