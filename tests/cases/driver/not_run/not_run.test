package require tcltest
namespace import ::tcltest::*

test fixture-run-1 {a case that runs} {
    expr {1 + 1}
} 2

if {0} {
    test fixture-run-2 {a failing case that is never reached} {
        expr {1 + 1}
    } 3
}

cleanupTests
