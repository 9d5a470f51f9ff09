# Runs every tests/*.test in its own tclsh and adds up the results
# tclsh tests/all.tcl [PATTERN]

package require tcltest

set here [file dirname [file normalize [info script]]]
set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*.test"}]
set files [lsort [glob -nocomplain -directory $here $pattern]]

set passed 0
set failed 0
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
    incr passed $file_passed
    incr failed [expr {$file_failed + $file_skipped}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
