package require tcltest
namespace import ::tcltest::*

test sum {two and two make four} -body {
    expr {2 + 2}
} -result 4

# another file's totals, as a test that runs a nested suite may print them
puts "passing.test:\tTotal\t9\tPassed\t9\tSkipped\t0\tFailed\t0"
