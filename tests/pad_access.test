source [file join [file dirname [file normalize [info script]]] common.tcl]

# Pads that a tie or an ECO wire must reach on li1, per cell
# tiehilo_1's HI and LO are outputs, but the tile ties its neighbours' inputs
# from them.
set pads {
    scsparefab__inv_2 {A}
    scsparefab__nand2_1 {A B}
    scsparefab__nor2_1 {A B}
    scsparefab__aoi21_1 {A1 A2 B1}
    scsparefab__tiehilo_1 {HI LO}
    scsparefab__diode_2 {DIODE}
}

proc listed_pads {} {
    set listed {}
    foreach cell [listed_cells] {
        if {[dict exists $::pads $cell]} {
            lappend listed $cell [dict get $::pads $cell]
        }
    }
    return $listed
}

# Input pins of a LEF macro
proc lef_inputs {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set inputs {}
    foreach {-> pin} [regexp -all -inline {PIN\s+(\S+)\s+DIRECTION\s+INPUT\s*;} $text] {
        lappend inputs $pin
    }
    return $inputs
}

proc pad_access {gds args} {
    run [python] tests/pad_access.py $gds {*}$args
}

# One run per listed cell serves the library tests below
set library_codes {}
set library_lines {}
foreach {cell pins} [listed_pads] {
    lassign [pad_access build/gds/$cell.gds {*}$pins] code output
    lappend library_codes $code
    lappend library_lines {*}[lines_with pad_access: $output]
}

test pad_access-1.1 {every listed pad of the library reaches a side} -body {
    set count 0
    foreach {cell pins} [listed_pads] {
        incr count [llength $pins]
    }
    list [lsort -unique $library_codes] [lsearch -all -inline $library_lines "*boxed in*"] \
        [lsearch -all -inline $library_lines "*error*"] [expr {[llength $library_lines] == $count}]
} -result {0 {} {} 1}

test pad_access-1.2 {every input pin of the library is in the pad list} -body {
    set missing {}
    foreach cell [listed_cells] {
        set pins [expr {[dict exists $pads $cell] ? [dict get $pads $cell] : {}}]
        foreach pin [lef_inputs build/lef/$cell.lef] {
            if {$pin ni $pins} {
                lappend missing $cell/$pin
            }
        }
    }
    set missing
} -result {}

test pad_access-1.4 {every cell of the pad list is in the library} -body {
    lmap cell [dict keys $pads] {
        if {$cell in [listed_cells]} continue
        set cell
    }
} -result {}

# Hand values for nand2_1, in um, with the wire body (0.085 past its centre
# line) added to each li1 edge. A right: the line leaves A's pad upward
# between VPWR's right strip (grown edge at x 1.55, from y 1.44) and B's right
# pad (grown edge at x 2.195, up to y 1.42), sqrt(0.645^2 + 0.02^2) = 0.645
# apart, a channel of 0.815. B left: at x 0.09, the grown edge of B's left
# pad, the line passes between the grown corners of VGND's and VPWR's left
# strips at (0.11, 0.815) and (0.29, 1.44), each 0.345 away, a channel of
# 0.86. B right: the pad's grown corner at (3.055, 1.42) lies
# sqrt(0.16^2 + 0.605^2) = 0.626 from the grown corner of VGND's right strip
# at (2.895, 0.815), a channel of 1.42.
test pad_access-1.3 {nand2_1 opens A to the right and B to both sides} -body {
    lsearch -all -inline $library_lines "pad_access: scsparefab__nand2_1 *"
} -result {{pad_access: scsparefab__nand2_1 A: right 0.815 um} {pad_access: scsparefab__nand2_1 B: left 0.860 um, right 1.420 um}}

# Hand values for nor2_1, in um, as above. A left: the line runs under A's
# left pad, its centre at most 0.085 below the pad's lower edge (y 0.90), and
# keeps half the channel from VPWR's left strip above (y 1.525), a channel of
# 2 x (1.525 - 0.90) = 1.25. A right: the line leaves A's right pad at its
# end (x 2.785 + 0.085 = 2.87) between the grown corners of VGND's right
# strip at (2.67, 0.815) and VPWR's right strip at (2.75, 1.44), each 0.354
# away at y 1.107, a channel of 0.878, which is 0.875 on the grid. B left: the
# line passes under A's left pad between its grown corner at (0.81, 0.90) and
# that of VGND's left strip at (1.23, 0.815), sqrt(0.42^2 + 0.085^2) = 0.4285
# apart, a channel of 0.5985, which the 1 nm allowance past a corner makes
# 0.600 on the grid. B is boxed in on the right by the Y riser.
test pad_access-1.5 {nor2_1 opens A to both sides and B to the left} -body {
    lsearch -all -inline $library_lines "pad_access: scsparefab__nor2_1 *"
} -result {{pad_access: scsparefab__nor2_1 A: left 1.250 um, right 0.875 um} {pad_access: scsparefab__nor2_1 B: left 0.600 um}}

# Small GDS cases, written by KLayout for the rest of this file
set cases [scratch pad_access]

test pad_access-2.1 {the case files are written} -body {
    run [python] tests/cases/pad_access/make_cases.py $cases
} -result {0 {}}

test pad_access-2.2 {a pad boxed in by another net fails} -body {
    pad_access $cases/boxed.gds A
} -result {1 {pad_access: boxed A: boxed in}}

test pad_access-2.3 {a channel of exactly 0.55 um passes, on either side} -body {
    list [pad_access $cases/left_550.gds A] [pad_access $cases/right_550.gds A]
} -result {{0 {pad_access: left_550 A: left 0.550 um}} {0 {pad_access: right_550 A: right 0.550 um}}}

test pad_access-2.4 {a channel one grid step narrower fails, on either side} -body {
    list [pad_access $cases/left_545.gds A] [pad_access $cases/right_545.gds A]
} -result {{1 {pad_access: left_545 A: boxed in}} {1 {pad_access: right_545 A: boxed in}}}

test pad_access-2.5 {each side has its own widest channel, in both orders} -body {
    list [pad_access $cases/sides_600_700.gds A] [pad_access $cases/sides_700_600.gds A]
} -result {{0 {pad_access: sides_600_700 A: left 0.600 um, right 0.700 um}} {0 {pad_access: sides_700_600 A: left 0.700 um, right 0.600 um}}}

# The centre line starts at x 0.010 (pad edge 0.095 less the wire body) and
# passes the corner grown to (0.235, 1.145) at sqrt(0.225^2 + 0.215^2) = 0.311,
# a channel of 0.792, which is 0.790 on the grid
test pad_access-2.6 {spacing past a corner is Euclidean} -body {
    pad_access $cases/corner.gds A
} -result {0 {pad_access: corner A: left 0.790 um}}

test pad_access-2.7 {the pin's own li1 may cross the channel, joined through poly} -body {
    list [pad_access $cases/own_net.gds A] [pad_access $cases/other_net.gds A]
} -result {{0 {pad_access: own_net A: left 0.550 um}} {1 {pad_access: other_net A: boxed in}}}

test pad_access-2.8 {the channel keeps spacing from the rail strip} -body {
    list [pad_access $cases/rail_550.gds A] [pad_access $cases/rail_545.gds A]
} -result {{0 {pad_access: rail_550 A: left 0.550 um}} {1 {pad_access: rail_545 A: boxed in}}}

test pad_access-2.9 {the channel stays inside the cell} -body {
    list [pad_access $cases/below_550.gds A] [pad_access $cases/below_545.gds A]
} -result {{0 {pad_access: below_550 A: left 0.550 um}} {1 {pad_access: below_545 A: boxed in}}}

test pad_access-2.10 {one pad boxed in fails the cell, in either order} -body {
    list [lindex [pad_access $cases/open_and_boxed.gds A B] 0] [lindex [pad_access $cases/open_and_boxed.gds B A] 0]
} -result {1 1}

test pad_access-3.1 {a missing or garbled GDS fails} -body {
    set results {}
    foreach name {absent garbled} {
        lassign [pad_access $cases/$name.gds A] code output
        lappend results $code [llength [lines_with "pad_access: error: $cases/$name.gds" $output]]
    }
    set results
} -result {2 1 2 1}

test pad_access-3.2 {a pin the caller names but the cell does not label fails} -body {
    list [pad_access $cases/no_label.gds A] [lindex [pad_access $cases/label_off_li1.gds A] 0]
} -result [list [list 2 "pad_access: error: $cases/no_label.gds: no_label has no li1 label A"] 2]

test pad_access-3.3 {a cell with no boundary fails} -body {
    lindex [pad_access $cases/no_boundary.gds A] 0
} -result 2

test pad_access-3.4 {a call without pins fails} -body {
    lindex [pad_access $cases/left_550.gds] 0
} -result 2

cleanupTests
