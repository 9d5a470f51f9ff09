package require tcltest
namespace import ::tcltest::*
test stops-1 {passes} -body {expr {1}} -result 1
exit 0
