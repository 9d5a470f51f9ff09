# Runs every tests/*.test in its own tclsh and adds up the results
# tclsh tests/all.tcl [PATTERN]

package require tcltest

set here [file dirname [file normalize [info script]]]
set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*.test"}]
set files [lsort [glob -nocomplain -directory $here $pattern]]

# Known misses: tests that fail on the library as drawn and stay in
# They are run and printed, and not counted as failed. One that passes, or
# that no longer runs, is counted as failed so that the list stays true.
set known [dict create]
set channel [open [file join $here known_misses] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "all.tcl: unreadable line in known_misses: $line"
        exit 1
    }
    dict set known $name $reason
}
close $channel

set passed 0
set failed 0
set misses {}
set seen {}
if {[llength $files] == 0} {
    puts "all.tcl: no test files match $pattern"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    catch {exec [info nameofexecutable] $file -verbose bpe < /dev/null 2>@1} output
    puts $output

    # A file that stops early prints no totals, and skipped tests are not
    # allowed here because no test in this suite has constraints.
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed file_skipped file_failed]} {
        puts "$name: no totals line, counted as one failure"
        incr failed
        continue
    }
    if {$file_skipped > 0} {
        puts "$name: $file_skipped skipped, counted as failed"
    }

    foreach {-> test} [regexp -all -line -inline {^==== (\S+) FAILED$} $output] {
        lappend seen $test
        if {[dict exists $known $test]} {
            lappend misses $test
            incr file_failed -1
        }
    }
    foreach {-> test} [regexp -all -line -inline {^\+\+\+\+ (\S+) PASSED$} $output] {
        lappend seen $test
        if {[dict exists $known $test]} {
            puts "$test: listed as a known miss but passes; take it off tests/known_misses"
            incr file_passed -1
            incr failed
        }
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $file_skipped}]
}

if {$pattern eq "*.test"} {
    foreach test [dict keys $known] {
        if {$test ni $seen} {
            puts "$test: listed as a known miss but did not run"
            incr failed
        }
    }
}

puts ""
foreach test $misses {
    puts "known miss: $test ([dict get $known $test])"
}
puts "[llength $misses] known misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
