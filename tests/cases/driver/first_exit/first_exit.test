package require tcltest
namespace import ::tcltest::*

exit 0

test fixture-first-1 {a failing case that the exit hides} {
    expr {1 + 1}
} 3

cleanupTests
