package require tcltest
namespace import ::tcltest::*
test short-1 {passes} -body {expr {1 + 1}} -result 2
cleanupTests
