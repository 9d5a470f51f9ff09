package require tcltest
namespace import ::tcltest::*
test long-1 {passes} -body {expr {2 * 2}} -result 4
test long-2 {passes} -body {string length abc} -result 3
cleanupTests
