package require tcltest
namespace import ::tcltest::*
test unlisted-1 {passes} -body {list a} -result a
cleanupTests
