package require tcltest
namespace import ::tcltest::*

test fixture-pass-1 {arithmetic} {
    expr {2 + 3}
} 5

test fixture-pass-2 {string result} -body {
    string toupper vout
} -result VOUT

cleanupTests
