# Runs every test file in its own tclsh, several at once, and adds up the results
# tclsh tests/all.tcl [--jobs N] [--dir DIR] [--make-q ARGS] [PATTERN]

package require tcltest

set here [file dirname [file normalize [info script]]]

proc fail {message} {
    puts "all.tcl: $message"
    exit 1
}

# Options
set jobs [expr {[info exists env(UNIT_JOBS)] ? $env(UNIT_JOBS) : [exec nproc]}]
set folder $here
set make_q {}
set pattern *.test
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments word]
    switch -glob -- $word {
        --jobs - --dir - --make-q {
            if {[llength $arguments] == 0} {
                fail "$word needs a value"
            }
            set arguments [lassign $arguments value]
            switch -- $word {
                --jobs {set jobs $value}
                --dir {set folder [file normalize $value]}
                --make-q {set make_q $value}
            }
        }
        -* {
            fail "unknown option $word"
        }
        default {
            set pattern $word
        }
    }
}
if {![regexp {^[1-9][0-9]*$} $jobs]} {
    fail "the number of parallel test files (UNIT_JOBS or --jobs) is \"$jobs\", not a positive whole number"
}

# Known misses: tests that fail on the library as drawn and stay in
# They are run and printed, and not counted as failed. One that passes, or
# that no longer runs, is counted as failed so that the list stays true.
proc read_listing {path pattern} {
    if {![file isfile $path]} {
        fail "[file tail $path] is missing"
    }
    set listing [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp $pattern $line -> name value]} {
            close $channel
            fail "unreadable line in [file tail $path]: $line"
        }
        if {[dict exists $listing $name]} {
            close $channel
            fail "$name is listed twice in [file tail $path]"
        }
        dict set listing $name $value
    }
    close $channel
    return $listing
}

set known [read_listing [file join $folder known_misses] {^(\S+)\s+(\S.*)$}]

# Longest files first, by the seconds in the durations file. A file not
# listed there goes first, as nothing is known of it.
set durations [read_listing [file join $folder durations] {^(\S+\.test)\s+([0-9]+)$}]
set files [lsort [glob -nocomplain -tails -directory $folder $pattern]]
set order {}
foreach file $files {
    set seconds [expr {[dict exists $durations $file] ? [dict get $durations $file] : 1000000}]
    lappend order [list $file $seconds]
}
set files [lmap entry [lsort -integer -decreasing -index 1 [lsort -index 0 $order]] {lindex $entry 0}]

set passed 0
set failed 0
set misses {}
set seen {}
if {[llength $files] == 0} {
    puts "all.tcl: no test files match $pattern"
    incr failed
}

# Parallel runs
# Each file's output is printed whole when it ends, so that files do not
# interleave in the log.
set waiting $files
set running 0
set outputs [dict create]

proc start_next {} {
    global waiting running folder
    if {[llength $waiting] == 0} {
        return
    }
    set waiting [lassign $waiting file]
    set channel [open |[list [info nameofexecutable] [file join $folder $file] -verbose bpe < /dev/null 2>@1] r]
    fconfigure $channel -blocking 0 -translation auto
    dict set ::outputs $file ""
    dict set ::started $file [clock milliseconds]
    fileevent $channel readable [list read_output $channel $file]
    incr running
}

proc read_output {channel file} {
    global running
    dict append ::outputs $file [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set seconds [expr {([clock milliseconds] - [dict get $::started $file]) / 1000}]
    puts "==== $file ($seconds s)"
    puts [dict get $::outputs $file]
    flush stdout
    incr running -1
    start_next
    if {$running == 0} {
        set ::done 1
    }
}

set started [dict create]
if {[llength $files] > 0} {
    for {set index 0} {$index < $jobs} {incr index} {
        start_next
    }
    vwait done
}

foreach file $files {
    set output [dict get $outputs $file]

    # A file that stops early prints no totals, and skipped tests are not
    # allowed here because no test in this suite has constraints.
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed file_skipped file_failed]} {
        puts "$file: no totals line, counted as one failure"
        incr failed
        continue
    }
    if {$file_skipped > 0} {
        puts "$file: $file_skipped skipped, counted as failed"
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
            puts "$test: listed as a known miss but passes; take it off known_misses"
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

# Tests write only under build/tests, so what make built before them must
# still be up to date after them
if {[llength $make_q] > 0} {
    if {[catch {exec make --no-print-directory -q {*}$make_q < /dev/null 2>@1} output]} {
        puts "all.tcl: make -q $make_q is false after the tests: a test wrote into what make builds"
        incr failed
    } else {
        puts "all.tcl: make -q $make_q holds after the tests"
        incr passed
    }
}

puts ""
foreach test $misses {
    puts "known miss: $test ([dict get $known $test])"
}
puts "[llength $misses] known misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
