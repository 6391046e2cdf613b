package require tcltest 2.5
namespace import ::tcltest::*

test driver-both-1 {wrong sum} -body {expr {1 + 1}} -result 3

test driver-both-2 {wrong product} -body {expr {2 * 2}} -result 5

cleanupTests
