package require tcltest
namespace import ::tcltest::*
# Passes only while signals.test runs beside it
test waits-1 {the other file's marker appears} -body {
    set marker [file join $::env(RUNNER_MARKERS) signal]
    for {set poll 0} {$poll < 100 && ![file exists $marker]} {incr poll} {
        after 50
    }
    file exists $marker
} -result 1
cleanupTests
