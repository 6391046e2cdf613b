package require tcltest 2.5
namespace import ::tcltest::*

test driver-failed-1 {sum} -body {expr {1 + 1}} -result 2

test driver-failed-2 {wrong sum} -body {expr {1 + 1}} -result 3

cleanupTests
