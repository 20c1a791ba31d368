package require tcltest
namespace import ::tcltest::*

test fixture-syntax-1 {a case before the syntax error} {
    expr {1 + 1}
} 2

test fixture-syntax-2 {the body never closes} {
    expr {1 + 1

cleanupTests
