source [file join [file dirname [file normalize [info script]]] common.tcl]

# Kit's 0.10 um NPC around a poly contact plus the 0.01 um enclosure margin
set limit 0.110

# Listed cells that draw no gate contact
set no_contact {scsparefab__tap_1 scsparefab__fill_1 scsparefab__fill_2 scsparefab__diode_2}

proc library_gds {} {
    lmap cell [listed_cells] {string cat build/gds/$cell.gds}
}

# Figure per cell, none without a gate contact and outside for one not inside NPC
proc figures {output} {
    lmap line [lines_with contact_npc: $output] {
        if {[regexp {^contact_npc: (\S+): ([0-9.]+) um } $line -> cell figure]} {
            list $cell $figure
        } elseif {[regexp {^contact_npc: (\S+): no gate contact$} $line -> cell]} {
            list $cell none
        } elseif {[regexp {^contact_npc: (\S+): gate contact .* not wholly inside NPC} $line -> cell]} {
            list $cell outside
        } else {
            list unparsed $line
        }
    }
}

# One measurement of the library serves both tests below
lassign [run [python] scripts/contact_npc.py $limit {*}[library_gds]] library_code library_output

test contact_npc-1.1 {NPC encloses every gate contact by rule plus margin} -body {
    list $library_code [lines_with "contact_npc: error" $library_output] [llength [lines_with contact_npc: $library_output]]
} -result [list 0 {} [llength [library_gds]]]

test contact_npc-1.2 {the enclosure is 0.110 um, the kit's 0.10 um plus margin, in every cell with a gate contact} -body {
    figures $library_output
} -result [lmap cell [listed_cells] {
    if {$cell in $no_contact} {list $cell none} else {list $cell 0.110}
}]

# Small GDS cases, written by KLayout for the rest of this file
set cases [scratch contact_npc]

test contact_npc-2.1 {the case files are written} -body {
    run [python] tests/cases/contact_npc/make_cases.py $cases
} -result {0 {}}

test contact_npc-2.2 {an enclosure in y one grid step short of the limit fails} -body {
    lassign [run [python] scripts/contact_npc.py $limit $cases/y_105.gds] code output
    list $code [lines_with contact_npc: $output]
} -result {1 {{contact_npc: y_105: 0.105 um NPC enclosure of gate contact at (0.260, 1.160) um, below 0.110}}}

test contact_npc-2.3 {an enclosure at the limit passes} -body {
    lassign [run [python] scripts/contact_npc.py $limit $cases/y_110.gds] code output
    list $code [lines_with contact_npc: $output]
} -result {0 {{contact_npc: y_110: 0.110 um NPC enclosure of gate contact at (0.260, 1.160) um, meets 0.110}}}

test contact_npc-2.4 {an enclosure in x one grid step short of the limit fails} -body {
    lassign [run [python] scripts/contact_npc.py $limit $cases/x_105.gds] code output
    list $code [lines_with contact_npc: $output]
} -result {1 {{contact_npc: x_105: 0.105 um NPC enclosure of gate contact at (0.260, 1.160) um, below 0.110}}}

test contact_npc-2.5 {a contact partly outside NPC, or with no NPC at all, fails} -body {
    lassign [run [python] scripts/contact_npc.py $limit $cases/partly_outside.gds $cases/no_npc.gds] code output
    list $code [lines_with contact_npc: $output]
} -result {1 {{contact_npc: partly_outside: gate contact at (0.260, 1.160) um not wholly inside NPC, below 0.110} {contact_npc: no_npc: gate contact at (0.260, 1.160) um not wholly inside NPC, below 0.110}}}

test contact_npc-2.6 {a contact on the NPC edge has no enclosure and fails} -body {
    lassign [run [python] scripts/contact_npc.py $limit $cases/touching.gds] code output
    list $code [figures $output]
} -result {1 {{touching 0.000}}}

test contact_npc-2.7 {the least enclosure and its contact are taken, whichever contact comes first} -body {
    lassign [run [python] scripts/contact_npc.py $limit $cases/least_first.gds $cases/least_second.gds] code output
    list $code [lmap line [lines_with contact_npc: $output] {regexp -inline {[0-9.]+ um .*} $line}]
} -result {1 {{{0.105 um NPC enclosure of gate contact at (0.260, 1.160) um, below 0.110}} {{0.105 um NPC enclosure of gate contact at (1.260, 1.160) um, below 0.110}}}}

test contact_npc-2.8 {hand check: a notch corner 0.06 um right of and 0.08 um above the contact's corner} -body {
    lassign [run [python] scripts/contact_npc.py $limit $cases/notch.gds] code output
    list $code [figures $output]
} -result {1 {{notch 0.100}}}

test contact_npc-2.9 {a cell with no gate contact passes} -body {
    lassign [run [python] scripts/contact_npc.py $limit $cases/no_contact.gds] code output
    list $code [lines_with contact_npc: $output]
} -result {0 {{contact_npc: no_contact: no gate contact}}}

test contact_npc-2.10 {a garbled or missing GDS fails, and the other files are still measured} -body {
    lassign [run [python] scripts/contact_npc.py $limit $cases/garbled.gds $cases/absent.gds $cases/y_110.gds] code output
    list $code [llength [lines_with "contact_npc: error" $output]] [lines_with "contact_npc: y_110" $output]
} -result {2 2 {{contact_npc: y_110: 0.110 um NPC enclosure of gate contact at (0.260, 1.160) um, meets 0.110}}}

test contact_npc-2.11 {a limit that is no number, not positive or off the grid fails} -body {
    lmap bad {0.11x -0.110 0.1105} {
        lindex [run [python] scripts/contact_npc.py $bad $cases/y_110.gds] 0
    }
} -result {2 2 2}

test contact_npc-2.12 {with a bad limit the files are still measured, without a verdict} -body {
    lassign [run [python] scripts/contact_npc.py 0.11x $cases/y_105.gds] code output
    list $code [lines_with contact_npc: $output]
} -result {2 {{contact_npc: error: limit '0.11x' is not a positive number} {contact_npc: y_105: 0.105 um NPC enclosure of gate contact at (0.260, 1.160) um}}}

cleanupTests
