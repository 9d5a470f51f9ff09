package require tcltest
namespace import ::tcltest::*
test wrong-1 {fails and is listed} -body {expr {1 + 1}} -result 3
cleanupTests
