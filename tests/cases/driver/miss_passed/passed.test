package require tcltest 2.5
namespace import ::tcltest::*

test driver-passed-1 {sum} -body {expr {1 + 1}} -result 2

cleanupTests
