# The unit test runner on small suites of its own
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases tests/cases/runner

proc runner {case args} {
    run [info nameofexecutable] tests/all.tcl --dir [file join $::cases $case] {*}$args
}

# Lines that open each file's printout, in the order the files ended
proc file_order {output} {
    lmap {-> file} [regexp -all -inline -line {^==== (\S+\.test) \(\d+ s\)$} $output] {set file}
}

test runner-1.1 {three passing files pass, the unlisted file first and then the longest} -body {
    lassign [runner good --jobs 1] code output
    list $code [file_order $output] [lindex [split $output \n] end]
} -result {0 {unlisted.test long.test short.test} {4 passed, 0 failed}}

test runner-1.2 {a file that stops without its totals line fails the run} -body {
    lassign [runner no_totals --jobs 2] code output
    list $code [lines_with stops.test: $output] [lindex [split $output \n] end]
} -result {1 {{stops.test: no totals line, counted as one failure}} {1 passed, 1 failed}}

test runner-1.3 {a listed miss that passes fails the run} -body {
    lassign [runner miss_passes --jobs 1] code output
    list $code [lines_with short-1: $output] [lindex [split $output \n] end]
} -result {1 {{short-1: listed as a known miss but passes; take it off known_misses}} {0 passed, 1 failed}}

test runner-1.4 {a listed miss that fails is printed and does not fail the run} -body {
    lassign [runner miss_fails --jobs 2] code output
    list $code [lines_with "known miss" $output] [lindex [split $output \n] end]
} -result {0 {{known miss: wrong-1 (a listed miss)}} {1 passed, 0 failed}}

test runner-1.5 {a garbled known_misses line fails the run} -body {
    runner garbled_known --jobs 1
} -result {1 {all.tcl: unreadable line in known_misses: short-1}}

test runner-1.6 {a missing, garbled or doubled durations file fails the run} -body {
    list [runner no_durations --jobs 1] [runner garbled_durations --jobs 1] [runner twice --jobs 1]
} -result {{1 {all.tcl: durations is missing}} {1 {all.tcl: unreadable line in durations: short.test 1.5}} {1 {all.tcl: short.test is listed twice in durations}}}

test runner-1.7 {files run side by side: one waits for the other's marker} -body {
    set ::env(RUNNER_MARKERS) [scratch parallel]
    set together [runner parallel --jobs 2]
    set ::env(RUNNER_MARKERS) [scratch serial]
    set alone [runner parallel --jobs 1]
    list [lindex $together 0] [lindex [split [lindex $together 1] \n] end] \
        [lindex $alone 0] [lindex [split [lindex $alone 1] \n] end]
} -cleanup {
    unset -nocomplain ::env(RUNNER_MARKERS)
} -result {0 {2 passed, 0 failed} 1 {1 passed, 1 failed}}

test runner-1.8 {a job count that is not a positive whole number is refused} -body {
    set saved [expr {[info exists ::env(UNIT_JOBS)] ? $::env(UNIT_JOBS) : ""}]
    set ::env(UNIT_JOBS) 0
    set from_environment [runner good]
    set ::env(UNIT_JOBS) $saved
    list $from_environment [runner good --jobs ""] [runner good --jobs 2x]
} -result [list \
    {1 {all.tcl: the number of parallel test files (UNIT_JOBS or --jobs) is "0", not a positive whole number}} \
    {1 {all.tcl: the number of parallel test files (UNIT_JOBS or --jobs) is "", not a positive whole number}} \
    {1 {all.tcl: the number of parallel test files (UNIT_JOBS or --jobs) is "2x", not a positive whole number}}]

# make -q after the tests, on a small makefile in a scratch folder
proc make_case {name stale} {
    set folder [scratch $name]
    set channel [open $folder/Makefile w]
    puts $channel "built: source\n\tcp source built"
    close $channel
    foreach file {source built} {
        close [open $folder/$file w]
    }
    set now [clock seconds]
    file mtime $folder/source [expr {$now - ($stale ? 0 : 60)}]
    file mtime $folder/built [expr {$now - ($stale ? 60 : 0)}]
    return $folder
}

test runner-1.9 {make -q after the tests counts as one test, passed while the target is up to date} -body {
    set fresh [make_case make_fresh 0]
    set stale [make_case make_stale 1]
    set passing [runner good --jobs 2 --make-q "-C $fresh built"]
    set failing [runner good --jobs 2 --make-q "-C $stale built"]
    list [lindex $passing 0] [lindex [split [lindex $passing 1] \n] end] \
        [lindex $failing 0] [lines_with "all.tcl: make" [lindex $failing 1]] [lindex [split [lindex $failing 1] \n] end]
} -result [list 0 {5 passed, 0 failed} 1 \
    [list "all.tcl: make -q -C [file join $root build tests runner make_stale] built is false after the tests: a test wrote into what make builds"] \
    {4 passed, 1 failed}]

test runner-1.10 {an unknown option is refused} -body {
    runner good --quick
} -result {1 {all.tcl: unknown option --quick}}

cleanupTests
