package require tcltest 2.5
namespace import ::tcltest::*

test driver-miss-1 {sum} -body {expr {1 + 1}} -result 2

test driver-miss-2 {wrong sum} -body {expr {1 + 1}} -result 3

cleanupTests
