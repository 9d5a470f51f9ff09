package require tcltest
namespace import ::tcltest::*
test signals-1 {writes the marker} -body {
    close [open [file join $::env(RUNNER_MARKERS) signal] w]
    file exists [file join $::env(RUNNER_MARKERS) signal]
} -result 1
cleanupTests
