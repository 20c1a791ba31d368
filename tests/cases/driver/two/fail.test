package require tcltest
namespace import ::tcltest::*

test fixture-fail-1 {a passing case beside the failing one} {
    expr {1 + 1}
} 2

test fixture-fail-2 {a wrong expected result} {
    expr {1 + 1}
} 3

cleanupTests
