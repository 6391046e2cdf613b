package require tcltest 2.5
namespace import ::tcltest::*

test driver-error-1 {sum} -body {expr {1 + 1}} -result 2

error "case file breaks after its first test"

test driver-error-2 {never reached} -body {expr {1 + 1}} -result 2

cleanupTests
