source [file join [file dirname [file normalize [info script]]] common.tcl]

# Margin fault in a copy of the project
set copy [scratch margin-fault]/project
file mkdir $copy
foreach entry [glob -nocomplain -tails -directory $root * .*] {
    if {$entry ni {. .. .git build}} {
        file copy [file join $root $entry] $copy
    }
}

proc in_copy {args} {
    set here [pwd]
    cd $::copy
    try {
        return [run {*}$args]
    } finally {
        cd $here
    }
}

test margin-5.1 {the fault patch applies} -body {
    lindex [in_copy patch -p1 -i [file join $root tests/faults/margin.patch]] 0
} -result 0

# The copy has no build folder, and sign-off reads the array and the ECO from there
test margin-5.2 {kit DRC passes on the fault} -body {
    lassign [in_copy make --no-print-directory array eco] code output
    if {$code != 0} {
        error "make array eco failed in the copy: $output"
    }
    lassign [in_copy signoff run signoff/scsparefab.toml --only drc -j 2] code output
    lindex [run [python] -c {import json, sys; print(json.load(open(sys.argv[1]))["checks"]["drc"]["status"])} \
        $copy/build/signoff/scsparefab/report.json] 1
} -result pass

test margin-5.3 {the margin check fails the fault on li.3 in inv_2 and in the tile that holds it} -body {
    lassign [in_copy make --no-print-directory margin-check] code output
    set lines [lines_with margin: $output]
    list [expr {$code != 0}] [lsearch -all -inline -glob $lines "margin: scsparefab__*: *"] \
        [lsearch -inline -glob $lines "margin: * cells checked, *"]
} -result [list 1 [list \
    {margin: scsparefab__inv_2: li.3 below rule plus margin at 0.705 0.985 0.725 1.335 um} \
    {margin: scsparefab__inv_2: li.3 below rule plus margin at 0.895 0.795 0.915 1.525 um} \
    {margin: scsparefab__tile: li.3 below rule plus margin at 2.545 0.985 2.565 1.335 um} \
    {margin: scsparefab__tile: li.3 below rule plus margin at 2.735 0.795 2.755 1.525 um}] \
    "margin: [expr {[llength [listed_cells]] + 1}] of [expr {[llength [listed_cells]] + 1}] cells checked, 2 with violations"]

test margin-5.4 {with the li.3 row deleted from the copy's table, the fault still fails, naming li.3} -body {
    set table $copy/rules/margins.tcl
    set channel [open $table r]
    set rows [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $rows {^\s*li\.3\s}]
    if {[llength $kept] != [llength $rows] - 1} {
        error "the copy's table has [expr {[llength $rows] - [llength $kept]}] li.3 rows, not one"
    }
    set channel [open $table w]
    puts -nonewline $channel [join $kept \n]
    close $channel

    lassign [in_copy make --no-print-directory margin-check] code output
    set lines [lines_with margin: $output]
    list [expr {$code != 0}] [lsearch -inline -glob $lines "margin: error: *"] \
        [lsearch -inline -glob $lines "margin: * cells checked, *"]
} -result [list 1 \
    {margin: error: margin table rules/margins.tcl has no row for li.3, which the checker raises} \
    "margin: 0 of [expr {[llength [listed_cells]] + 1}] cells checked, 0 with violations"]

cleanupTests
