package require tcltest
namespace import ::tcltest::*

test sum {two and two make four} -body {
    expr {2 + 2}
} -result 4

test wrong-sum {a result that differs from the expected one fails} -body {
    expr {2 + 3}
} -result 4

cleanupTests
