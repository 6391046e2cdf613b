package require tcltest 2.5
namespace import ::tcltest::*

set unused 1

cleanupTests
