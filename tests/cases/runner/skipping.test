package require tcltest
namespace import ::tcltest::*
testConstraint never 0

test sum {two and two make four} -body {
    expr {2 + 2}
} -result 4

test skipped {a test whose constraint does not hold is skipped} -constraints never -body {
    expr {2 + 2}
} -result 4

cleanupTests
