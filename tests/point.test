source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases tests/cases/point

proc point {args} {
    run tclsh char/point.tcl {*}$args
}

proc figures {output} {
    lrange [split $output \n] 1 end
}

# Hand values of small.lib: rise 0.1 to 0.4 ns, fall 0.05 to 0.08 ns over
# slew 0.1 to 0.3 ns and load 0.01 to 0.03 pF
test point-1.1 {a table corner gives its own entry} -body {
    lassign [point $cases/small.lib 0.1 0.01 c1] code output
    list $code [figures $output]
} -result {0 {{c1 A 100.0 50.0 10.0 1.0 2.00 500.00 2.5000}}}

test point-1.2 {the middle of the table is the mean of its four entries} -body {
    lassign [point $cases/small.lib 0.2 0.02 c1] code output
    list $code [figures $output]
} -result {0 {{c1 A 250.0 65.0 25.0 2.5 2.00 500.00 2.5000}}}

test point-1.3 {rise and fall are read from their own tables} -body {
    lassign [point $cases/small.lib 0.3 0.03 c1] code output
    lrange [lindex [figures $output] 0] 2 5
} -result {400.0 80.0 40.0 4.0}

test point-2.1 {a slew just past the table's range fails} -body {
    lassign [point $cases/small.lib 0.3001 0.02 c1] code output
    list $code [string match "*slew 0.3001 is outside*" $output]
} -result {1 1}

test point-2.2 {a load just below the table's range fails} -body {
    lindex [point $cases/small.lib 0.2 0.0099 c1] 0
} -result 1

test point-2.3 {a cell that is not in the Liberty fails} -body {
    lassign [point $cases/small.lib 0.2 0.02 c2] code output
    list $code $output
} -result {1 {point: c2 is not in the Liberty}}

test point-2.4 {a missing, garbled or incomplete Liberty fails} -body {
    set codes {}
    foreach name {absent garbled no_fall} {
        lappend codes [lindex [point $cases/$name.lib 0.2 0.02 c1] 0]
    }
    set codes
} -result {1 1 1}

test point-2.5 {a leakage unit other than nW or pW fails} -body {
    lassign [point $cases/microwatt.lib 0.2 0.02 c1] code output
    list $code $output
} -result {1 {point: leakage_power_unit "1uW" is not 1nW or 1pW}}

test point-2.6 {a point that is no number fails} -body {
    lindex [point $cases/small.lib 0.2x 0.02 c1] 0
} -result 1

cleanupTests
