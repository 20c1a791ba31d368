package require tcltest
namespace import ::tcltest::*

test fixture-crash-1 {a case before the process ends} {
    expr {1 + 1}
} 2

exit 3
