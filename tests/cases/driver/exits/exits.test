package require tcltest 2.5
namespace import ::tcltest::*

test driver-exits-1 {sum} -body {expr {1 + 1}} -result 2

exit 0
