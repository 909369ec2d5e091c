package require tcltest
namespace import ::tcltest::*

test sum {two and two make four} -body {
    expr {2 + 2}
} -result 4

error "a setup step failed before the totals"

cleanupTests
