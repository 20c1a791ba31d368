package require tcltest
namespace import ::tcltest::*

test fixture-early-1 {a case before the exit} {
    expr {1 + 1}
} 2

exit 0

test fixture-early-2 {a failing case that the exit hides} {
    expr {1 + 1}
} 3

cleanupTests
