package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root engine limits.tcl]
set cases [file join $root tests cases limits]
set values [file join $cases values.toml]
set document [limits::read $values]

# the error of reading one case file
proc refused {name} {
    global cases
    if {![catch {limits::read [file join $cases $name]} message]} {
        return "read without an error"
    }
    return $message
}

# values
test limits-1.1 {a string keeps an escaped quote and a '#' inside, and a comment after the value is dropped} -body {
    dict get $document text
} -result {say "hi" # not a comment}

test limits-1.2 {integers, also negative and with underscores} -body {
    lmap key {count negative grouped} {dict get $document $key}
} -result {42 -7 1000000}

test limits-1.3 {floats with an exponent keep their spelling} -body {
    lmap key {exponent small} {dict get $document $key}
} -result {6.78e6 2.5E-3}

test limits-1.4 {true and false} -body {
    lmap key {yes no} {dict get $document $key}
} -result {1 0}

test limits-1.5 {an array of mixed values} -body {
    dict get $document list
} -result {1 two 3.0}

test limits-1.6 {an inline table with a nested array and a nested inline table} -body {
    set nested [dict get $document nested]
    list [dict get $nested name] [dict get $nested pairs] [dict get $nested inner deep]
} -result {n {{1 2} {3 4}} {1 0}}

test limits-1.7 {a comment after the value of a table's key is dropped} -body {
    dict get $document limits ir_drop_pct
} -result 4

# tables
test limits-2.1 {each [[corner]] and [[spec]] table in order, with the line of its header} -body {
    list [lmap table [limits::tables $document corner] {dict get $table @line}] \
        [lmap table [limits::tables $document spec] {dict get $table name}]
} -result {{18 23 27} {dc_output twice twice}}

test limits-2.2 {a [limits] table is kept as one table under its name} -body {
    dict get $document limits
} -result {@line 14 ir_drop_pct 4 tap_distance_um 12.5}

test limits-2.3 {a name without tables gives none} -body {
    limits::tables $document goal
} -result {}

test limits-2.4 {a single table is not taken for a list of tables} -body {
    limits::tables $document limits $values
} -returnCodes error -match glob -result {limits: */values.toml: limits is not a list of \[\[limits\]\] tables}

# refused files, each naming the file and line
foreach {number name message} {
    3.1 twice_in_table.toml {twice_in_table.toml:4: max is given twice}
    3.2 twice_at_top.toml   {twice_at_top.toml:3: kind is given twice}
    3.3 table_twice.toml    {table_twice.toml:4: limits is given twice}
    3.4 key_and_table.toml  {key_and_table.toml:3: spec is given twice}
    3.5 unclosed_array.toml {unclosed_array.toml:3: at: an array is not closed}
    3.6 garbage.toml        {garbage.toml:3: max: cannot read 'mV' after the value}
    3.7 huge.toml           {huge.toml:3: max: '1e400' is not a finite number}
    3.8 nan.toml            {nan.toml:3: max: 'nan' is not a finite number}
    3.9 dotted_header.toml  {dotted_header.toml:5: cannot read the table header '[spec.other]'}
} {
    test limits-$number "$name is refused" -body {
        refused $name
    } -result "limits: [file join $cases $message]"
}

test limits-3.10 {a missing file is refused with its name} -body {
    limits::read [file join $cases nothing.toml]
} -returnCodes error -result "limits: cannot read [file join $cases nothing.toml]"

# rows
test limits-4.1 {a row is found by its name} -body {
    limits::row $document dc_output $values
} -result {@line 31 name dc_output figure steady.vout_v min 2.0 unit V}

test limits-4.2 {a missing row fails naming the file} -body {
    limits::row $document settling $values
} -returnCodes error -result "limits: $values has no row settling"

test limits-4.3 {a row named twice fails naming the file and the second row's line} -body {
    limits::row $document twice $values
} -returnCodes error -result "limits: $values:41: row twice is named twice"

# corners
test limits-5.1 {the params of a corner as a flat list} -body {
    limits::corner_params $document tt $values
} -result {fcarrier 6.78e6 iload 2e-3 rsource 200}

test limits-5.2 {a corner without params fails naming the file and line} -body {
    limits::corner_params $document bare $values
} -returnCodes error -result "limits: $values:23: corner bare has no params"

test limits-5.3 {a parameter that is a string, not a number, fails} -body {
    limits::corner_params $document worded $values
} -returnCodes error -result "limits: $values:27: corner worded: the parameter iload is 'two', not a number"

test limits-5.4 {a missing corner fails naming the file} -body {
    limits::corner_params $document ss_cold $values
} -returnCodes error -result "limits: $values has no corner ss_cold"

# signoff's own files
test limits-6.1 {every limits file of signoff reads, each with corners and rows} -body {
    set wrong {}
    foreach path [glob -directory [file join $root signoff] *.limits.toml] {
        if {[catch {limits::read $path} read]} {
            lappend wrong $read
        } elseif {![llength [limits::tables $read corner]] || ![llength [limits::tables $read spec]]} {
            lappend wrong "[file tail $path] has no corner or no row"
        }
    }
    set wrong
} -result {}

cleanupTests
