# decap8 bench figures against hand values, and the kit's decaps on the same benches
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell scsparefab__decap_8
set kit_cells {sky130_fd_sc_hd__decap_4 kit_decap4 sky130_fd_sc_hd__decap_8 kit_decap8}
set kit_mags [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
set diode_card [file join $::env(PDK_ROOT) sky130A libs.tech ngspice parasitics \
    sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice]
set hand [list tclsh tests/decap_hand.tcl]

# Netlists and bench figures at both corners, from one run
set runs [scratch bench]
lassign [run signoff extract signoff/scsparefab.toml $cell {*}[dict keys $kit_cells] -j 2 \
    --to $runs/extracted --out $runs/extract] extract_code extract_output
lassign [run signoff sim signoff/scsparefab.toml decap8 {*}[dict values $kit_cells] -j 2 \
    --out $runs/sim] sim_code sim_output
set figures [dict create]
foreach {-> bench corner pairs} [regexp -all -inline -line {^(decap8|kit_decap4|kit_decap8) (\S+): (.*)$} $sim_output] {
    foreach pair [split $pairs ,] {
        if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            dict set figures $bench $corner $name $value
        }
    }
}

proc figure {bench corner name} {
    if {![dict exists $::figures $bench $corner $name]} {
        return "missing"
    }
    return [dict get $::figures $bench $corner $name]
}

proc hand_code {args} {
    lindex [run {*}$::hand {*}$args] 0
}

# Area and perimeter of the diode in a deck, and of the one n-well of a layout
proc deck_diode {path} {
    if {![regexp -line {^dwell .* area=(\S+) pj=(\S+)$} [read_text $path] -> area perimeter]} {
        return "none"
    }
    list [format %.4f $area] [format %.3f $perimeter]
}

proc drawn_well {path} {
    if {![regexp {<< nwell >>\nrect (\S+) (\S+) (\S+) (\S+)\n<<} [read_text $path] -> x1 y1 x2 y2]} {
        return "none"
    }
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    list [format %.4f [expr {$width * $height}]] [format %.3f [expr {2 * ($width + $height)}]]
}

# A copy of a file with every match of the pattern replaced
proc edited {source target pattern replacement} {
    regsub -all -line $pattern [read_text $source] $replacement text
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

test decap8-1.1 {the netlists are extracted and the three benches run at both corners} -body {
    list $extract_code $sim_code [lsort [dict keys $figures]] \
        [lsort -unique [lmap bench [dict keys $figures] {lsort [dict keys [dict get $figures $bench]]}]]
} -result {0 0 {decap8 kit_decap4 kit_decap8} {{ss_100C_1v60 tt_025C_1v80}}}

test decap8-1.2 {c_ff at tt is gate area times Cox plus overlap and wiring, within 0.75 to 1.33} -body {
    hand_code capacitance $runs/extracted/$cell.spice tt [figure decap8 tt_025C_1v80 c_ff]
} -result 0

test decap8-1.3 {leak_fa at ss is the n-well junction's js A + jsw P at 100 C, within 0.75 to 1.33} -body {
    hand_code leakage cells/$cell/$cell.mag $diode_card 100 [figure decap8 ss_100C_1v60 leak_fa]
} -result 0

test decap8-1.4 {leak_fa at tt is the n-well junction's js A + jsw P at 25 C, within 0.75 to 1.33} -body {
    hand_code leakage cells/$cell/$cell.mag $diode_card 25 [figure decap8 tt_025C_1v80 leak_fa]
} -result 0

test decap8-1.5 {each bench's diode has its cell's drawn n-well area and perimeter} -body {
    list [deck_diode benches/decap8.sp] [drawn_well cells/$cell/$cell.mag] \
        [deck_diode benches/kit_decap4.sp] [drawn_well $kit_mags/sky130_fd_sc_hd__decap_4.mag] \
        [deck_diode benches/kit_decap8.sp] [drawn_well $kit_mags/sky130_fd_sc_hd__decap_8.mag]
} -result {{6.5163 11.330} {6.5163 11.330} {3.5631 7.650} {3.5631 7.650} {6.5163 11.330} {6.5163 11.330}}

# A factor of 2 either way in the figure or in what the hand value is made of
test decap8-2.1 {twice or half the bench's c_ff fails the capacitance check} -body {
    set measured [figure decap8 tt_025C_1v80 c_ff]
    lmap factor {2.0 0.5} {
        hand_code capacitance $runs/extracted/$cell.spice tt [expr {$measured * $factor}]
    }
} -result {1 1}

test decap8-2.2 {a netlist with twice or half the gate length fails against the bench's c_ff} -body {
    set folder [scratch gate_length]
    set measured [figure decap8 tt_025C_1v80 c_ff]
    lmap length {4.88 1.22} {
        set netlist [edited $runs/extracted/$cell.spice $folder/l$length.spice { l=2\.44$} " l=$length"]
        hand_code capacitance $netlist tt $measured
    }
} -result {1 1}

test decap8-2.3 {twice or half the bench's leak_fa fails the leakage check} -body {
    set measured [figure decap8 ss_100C_1v60 leak_fa]
    lmap factor {2.0 0.5} {
        hand_code leakage cells/$cell/$cell.mag $diode_card 100 [expr {$measured * $factor}]
    }
} -result {1 1}

# The n-well stretched to twice or half its width: area and perimeter
# together, as a layout of the wrong width would give them
test decap8-2.4 {an n-well of twice or half the width fails against the bench's leak_fa} -body {
    set folder [scratch well_width]
    set measured [figure decap8 ss_100C_1v60 leak_fa]
    lmap right {1586 368} {
        set mag [edited cells/$cell/$cell.mag $folder/w$right.mag {^rect -38 261 774 582$} "rect -38 261 $right 582"]
        hand_code leakage $mag $diode_card 100 $measured
    }
} -result {1 1}

# The kit's cells against the same hand values, on their own netlists and wells
test decap8-3.1 {each kit cell's c_ff at tt is within 0.75 to 1.33 of its hand value} -body {
    lmap {kit bench} $kit_cells {
        hand_code capacitance $runs/extracted/$kit.spice tt [figure $bench tt_025C_1v80 c_ff]
    }
} -result {0 0}

test decap8-3.2 {each kit cell's leak_fa at ss is its n-well junction's, within 0.75 to 1.33} -body {
    lmap {kit bench} $kit_cells {
        hand_code leakage $kit_mags/$kit.mag $diode_card 100 [figure $bench ss_100C_1v60 leak_fa]
    }
} -result {0 0}

# Copies of the kit benches with another cell in place of the kit's, under a
# configuration that adds them to ours
proc absent_run {name replacement args} {
    set folder [scratch $name]
    set config $folder/probe.toml
    set channel [open $config w]
    puts $channel "include = \"signoff/scsparefab.toml\""
    set benches {}
    foreach {kit bench} $::kit_cells {
        set deck [edited benches/$bench.sp $folder/${bench}_absent.sp "$kit\$" $replacement]
        puts $channel "\n\[\[bench\]\]\nname = \"${bench}_absent\"\ndeck = \"[string range $deck [string length $::root/] end]\""
        lappend benches ${bench}_absent
    }
    close $channel
    run signoff sim $config {*}$benches {*}$args -j 2 --out $folder/sim
}

# signoff sim extracts a kit cell itself when build/extracted holds none of
# it, so a kit bench meets a missing netlist only in a cell that the kit
# lacks. Over all corners sign-off refuses the configuration, and at one
# corner it fails the run; either way it names the cell and prints no figure.
test decap8-4.1 {a kit bench on a kit cell name with no netlist is refused} -body {
    lassign [absent_run kit_name sky130_fd_sc_hd__decap_absent] code output
    list $code [lindex [split $output \n] end] [regexp {c_ff|leak_fa} $output]
} -result {2 {SIGNOFF ERROR: the schematic of sky130_fd_sc_hd__decap_absent has no .subckt sky130_fd_sc_hd__decap_absent} 0}

test decap8-4.2 {at each corner alone, the same bench fails its run} -body {
    lmap corner {tt_025C_1v80 ss_100C_1v60} {
        lassign [absent_run kit_name_$corner sky130_fd_sc_hd__decap_absent --corner $corner] code output
        list $code [lsort [lines_with kit_decap $output]] [regexp {c_ff|leak_fa} $output]
    }
} -result {{1 {{kit_decap4_absent tt_025C_1v80: the schematic of sky130_fd_sc_hd__decap_absent has no .subckt sky130_fd_sc_hd__decap_absent} {kit_decap8_absent tt_025C_1v80: the schematic of sky130_fd_sc_hd__decap_absent has no .subckt sky130_fd_sc_hd__decap_absent}} 0} {1 {{kit_decap4_absent ss_100C_1v60: the schematic of sky130_fd_sc_hd__decap_absent has no .subckt sky130_fd_sc_hd__decap_absent} {kit_decap8_absent ss_100C_1v60: the schematic of sky130_fd_sc_hd__decap_absent has no .subckt sky130_fd_sc_hd__decap_absent}} 0}}

test decap8-4.3 {a kit bench on a cell of neither library is refused before it runs} -body {
    lassign [absent_run other_name nokit__decap_8] code output
    list $code [string match "SIGNOFF ERROR: bench kit_decap4_absent instantiates none of the cells *" $output] \
        [regexp {c_ff|leak_fa} $output]
} -result {2 1 0}

cleanupTests
