# decap4 bench figures against hand values
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell scsparefab__decap_4
set diode_card [file join $::env(PDK_ROOT) sky130A libs.tech ngspice parasitics \
    sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice]
set cases tests/cases/decap
set hand [list tclsh tests/decap_hand.tcl]

# Bench figures at both corners, from one run
set runs [scratch bench]
lassign [run signoff extract signoff/scsparefab.toml $cell -j 2 --to $runs/extracted --out $runs/extract] \
    extract_code extract_output
set netlist $runs/extracted/$cell.spice
lassign [run signoff sim signoff/scsparefab.toml decap4 -j 2 --out $runs/sim] sim_code sim_output
set figures [dict create]
foreach {-> corner pairs} [regexp -all -inline -line {^decap4 (\S+): (.*)$} $sim_output] {
    foreach pair [split $pairs ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            dict set figures $corner $name $value
        }
    }
}

proc figure {corner name} {
    if {![dict exists $::figures $corner $name]} {
        return "missing"
    }
    return [dict get $::figures $corner $name]
}

test decap-1.1 {the netlist is extracted and the bench runs at both corners} -body {
    list $extract_code $sim_code [lsort [dict keys $figures]]
} -result {0 0 {ss_100C_1v60 tt_025C_1v80}}

test decap-1.2 {c_ff at tt is gate area times Cox plus overlap and wiring, within 0.75 to 1.33} -body {
    lindex [run {*}$hand capacitance $netlist tt [figure tt_025C_1v80 c_ff]] 0
} -result 0

test decap-1.3 {leak_fa at ss is the n-well junction's js A + jsw P at 100 C, within 0.75 to 1.33} -body {
    lindex [run {*}$hand leakage cells/$cell/$cell.mag $diode_card 100 [figure ss_100C_1v60 leak_fa]] 0
} -result 0

test decap-1.4 {leak_fa at tt is the n-well junction's js A + jsw P at 25 C, within 0.75 to 1.33} -body {
    lindex [run {*}$hand leakage cells/$cell/$cell.mag $diode_card 25 [figure tt_025C_1v80 leak_fa]] 0
} -result 0

test decap-1.5 {the bench's diode has the drawn n-well's area and perimeter} -body {
    set channel [open benches/decap4.sp r]
    set deck [read $channel]
    close $channel
    set channel [open cells/$cell/$cell.mag r]
    set layout [read $channel]
    close $channel
    regexp -line {^dwell .* area=(\S+) pj=(\S+)$} $deck -> area perimeter
    regexp {<< nwell >>\nrect (\S+) (\S+) (\S+) (\S+)\n} $layout -> x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    list [format %.4f $area] [format %.3f $perimeter] \
        [format %.4f [expr {$width * $height}]] [format %.3f [expr {2 * ($width + $height)}]]
} -result {3.5631 7.650 3.5631 7.650}

# Stand-in kit: Cox 10 fF/um2, overlap 0.2 fF/um, wiring 0.8 fF, so w=1 l=1 gives 11.0 fF
test decap-2.1 {the hand capacitance of a known device} -body {
    run {*}$hand capacitance $cases/w1.spice tt 11.0 $cases/kit
} -result {0 {decap_hand: capacitance: hand 11 fF (gates 10.200 fF, wiring 0.800 fF), measured 11 fF, ratio 1.000, within 0.75 to 1.33}}

test decap-2.2 {a capacitance just past either limit fails, just inside passes} -body {
    lmap measured {8.24 8.26 14.62 14.64} {
        lindex [run {*}$hand capacitance $cases/w1.spice tt $measured $cases/kit] 0
    }
} -result {1 0 0 1}

test decap-2.3 {a missing netlist fails with its path} -body {
    run {*}$hand capacitance $cases/absent.spice tt 11 $cases/kit
} -result {2 {decap_hand: error: no netlist at tests/cases/decap/absent.spice}}

test decap-2.4 {a card without toxe fails} -body {
    run {*}$hand capacitance $cases/w2.spice tt 11 $cases/kit
} -result {2 {decap_hand: error: the card of sky130_fd_pr__nfet_01v8 has no toxe}}

test decap-2.5 {a card that names an undefined parameter fails} -body {
    run {*}$hand capacitance $cases/w3.spice tt 11 $cases/kit
} -result {2 {decap_hand: error: model parameter case_nowhere is not defined}}

test decap-2.6 {a device that no bin covers fails} -body {
    lindex [run {*}$hand capacitance $cases/w5.spice tt 11 $cases/kit] 0
} -result 2

test decap-2.7 {a netlist without MOS devices, a corner without parameters and a garbled figure fail} -body {
    list [lindex [run {*}$hand capacitance $cases/nodevice.spice tt 11 $cases/kit] 0] \
        [lindex [run {*}$hand capacitance $cases/w1.spice ss 11 $cases/kit] 0] \
        [lindex [run {*}$hand capacitance $cases/w1.spice tt 11x $cases/kit] 0]
} -result {2 2 2}

# Stand-in diode: 1 fA per um2 and per um at 30 C, on a 1 x 2 um n-well (8 fA)
test decap-3.1 {the hand leakage of a known n-well} -body {
    run {*}$hand leakage $cases/well.mag $cases/diode.spice 30 8
} -result {0 {decap_hand: leakage: hand 8 fA (n-well 2.0000 um2, 6.000 um at 30 C), measured 8 fA, ratio 1.000, within 0.75 to 1.33}}

test decap-3.2 {a leakage just past the lower limit fails, just inside passes} -body {
    lmap measured {5.99 6.01} {
        lindex [run {*}$hand leakage $cases/well.mag $cases/diode.spice 30 $measured] 0
    }
} -result {1 0}

test decap-3.3 {the hand leakage rises with temperature} -body {
    lindex [run {*}$hand leakage $cases/well.mag $cases/diode.spice 40 8] 0
} -result 1

test decap-3.4 {a card without jsw, a layout without n-well and one with two fail} -body {
    list [run {*}$hand leakage $cases/well.mag $cases/diode_no_jsw.spice 30 8] \
        [lindex [run {*}$hand leakage $cases/no_well.mag $cases/diode.spice 30 8] 0] \
        [lindex [run {*}$hand leakage $cases/two_wells.mag $cases/diode.spice 30 8] 0]
} -result {{2 {decap_hand: error: the diode card has no jsw}} 2 2}

test decap-3.5 {a leakage just past the upper limit fails, just inside passes} -body {
    lmap measured {10.65 10.63} {
        lindex [run {*}$hand leakage $cases/well.mag $cases/diode.spice 30 $measured] 0
    }
} -result {1 0}

cleanupTests
