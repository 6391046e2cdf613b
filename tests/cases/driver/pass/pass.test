package require tcltest 2.5
namespace import ::tcltest::*

test driver-pass-1 {sum} -body {expr {1 + 1}} -result 2

test driver-pass-2 {join} -body {join {a b} -} -result a-b

cleanupTests
