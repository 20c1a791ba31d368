package require tcltest
namespace import ::tcltest::*

test fixture-cleanup-1 {a case in a file that never reports its totals} {
    expr {1 + 1}
} 2
