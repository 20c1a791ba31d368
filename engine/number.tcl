namespace eval number {}

# Tcl's own test takes nan, inf and 1e400 as numbers, so the absolute value is compared too.
proc number::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} below]} {
        return 0
    }
    return $below
}
