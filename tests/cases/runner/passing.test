package require tcltest
namespace import ::tcltest::*

test sum {two and two make four} -body {
    expr {2 + 2}
} -result 4

test product {two by three makes six} -body {
    expr {2 * 3}
} -result 6

cleanupTests
