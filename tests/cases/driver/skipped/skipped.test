package require tcltest 2.5
namespace import ::tcltest::*

testConstraint unavailable 0

test driver-skipped-1 {sum} -body {expr {1 + 1}} -result 2

test driver-skipped-2 {under a constraint that is never set} -constraints unavailable -body {expr {1 + 1}} -result 2

cleanupTests
