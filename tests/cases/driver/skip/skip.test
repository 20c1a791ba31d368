package require tcltest
namespace import ::tcltest::*

testConstraint neverTrue 0

test fixture-skip-1 {a case that runs} {
    expr {1 + 1}
} 2

test fixture-skip-2 {a case held back by a constraint} -constraints neverTrue -body {
    expr {1 + 1}
} -result 2

cleanupTests
