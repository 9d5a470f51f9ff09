# Spare array: the script's refusals, the written layout, and the bench against hand values
source [file join [file dirname [file normalize [info script]]] common.tcl]

set array build/array/scsparefab__array_4x4
set tile tiles/scsparefab__tile
set cases tests/cases/array
set diode_card [file join $::env(PDK_ROOT) sky130A libs.tech ngspice parasitics \
    sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice]
set hand [list tclsh tests/array_hand.tcl]

proc cell_mags {} {
    lmap cell [listed_cells] {file join cells $cell $cell.mag}
}

# Runs scripts/array.tcl on a tile in a scratch folder
proc build_array {name tile_mag} {
    set folder [scratch $name]
    lassign [run_magic $folder scripts/array.tcl $folder/array $tile_mag {*}[cell_mags]] code output
    list $code [lines_with array: $output] [glob -nocomplain -directory $folder/array *]
}

test array-1.1 {a missing tile is refused and nothing is written} -body {
    build_array array-missing build/tests/array/array-missing/scsparefab__tile.mag
} -result [list 1 [list \
    {array: error: scsparefab__tile: build/tests/array/array-missing/scsparefab__tile.mag is missing} \
    {array: 0 of 3 files written}] {}]

test array-1.2 {an empty tile file is refused} -body {
    build_array array-empty $cases/empty/scsparefab__tile.mag
} -result [list 1 [list \
    {array: error: scsparefab__tile: tests/cases/array/empty/scsparefab__tile.mag is not a Magic layout (its first line is not "magic")} \
    {array: 0 of 3 files written}] {}]

test array-1.3 {a tile with no geometry is refused} -body {
    build_array array-no-geometry $cases/no_geometry/scsparefab__tile.mag
} -result [list 1 [list \
    {array: error: scsparefab__tile: tests/cases/array/no_geometry/scsparefab__tile.mag has no geometry} \
    {array: 0 of 3 files written}] {}]

test array-1.4 {a tile without its list of spares is refused} -body {
    set folder [scratch array-no-spares-tile]
    file copy $tile.mag $folder
    build_array array-no-spares $folder/scsparefab__tile.mag
} -result [list 1 [list \
    {array: error: scsparefab__tile: build/tests/array/array-no-spares-tile/scsparefab__tile.spares is missing} \
    {array: 0 of 3 files written}] {}]

test array-1.5 {the script builds the array from the committed tile} -body {
    lassign [build_array array-good $tile.mag] code lines files
    list $code [lindex $lines end] [lsort [lmap path $files {file tail $path}]]
} -result {0 {array: 3 of 3 files written} {scsparefab__array_4x4.gds scsparefab__array_4x4.lef scsparefab__array_4x4.mag}}

# The array that make built
test array-2.1 {the .mag places 16 tiles, rows 1 and 3 flipped about x, abutting} -body {
    set channel [open $array.mag r]
    set lines [split [read $channel] \n]
    close $channel
    regexp {magscale (\d+) (\d+)} [join $lines \n] -> numerator denominator
    if {![info exists numerator]} {
        set numerator 1
        set denominator 1
    }
    # Tile pitch in this file's units
    set width [expr {3772 * $denominator / $numerator / 2}]
    set height [expr {544 * $denominator / $numerator / 2}]
    set placed {}
    foreach index [lsearch -all -regexp $lines {^use scsparefab__tile\s}] {
        set name [lindex [lindex $lines $index] 2]
        lassign [lrange [lindex $lines [expr {$index + 2}]] 1 6] a b c d e f
        if {$a == 1 && $b == 0 && $d == 0 && $e == 1} {
            lappend placed "$name N [expr {$c / $width}] [expr {$f / $height}]"
        } elseif {$a == 1 && $b == 0 && $d == 0 && $e == -1} {
            lappend placed "$name FS [expr {$c / $width}] [expr {($f - $height) / $height}]"
        } else {
            lappend placed "$name other"
        }
    }
    lsort $placed
} -result [lsort [list \
    {r0c0 N 0 0} {r0c1 N 1 0} {r0c2 N 2 0} {r0c3 N 3 0} \
    {r1c0 FS 0 1} {r1c1 FS 1 1} {r1c2 FS 2 1} {r1c3 FS 3 1} \
    {r2c0 N 0 2} {r2c1 N 1 2} {r2c2 N 2 2} {r2c3 N 3 2} \
    {r3c0 FS 0 3} {r3c1 FS 1 3} {r3c2 FS 2 3} {r3c3 FS 3 3}]]

test array-2.2 {the GDS has 16 tiles, two rows of four flipped, and a VPWR and a VGND strap over each decap_4} -body {
    lassign [run [python] tests/array_layout.py $array.gds] code output
    list $code [lrange [split $output \n] 0 13]
} -result {0 {{instances 16} {row 0 scsparefab__tile N x=0 18.86 37.72 56.58} {row 1 scsparefab__tile FS x=0 18.86 37.72 56.58} {row 2 scsparefab__tile N x=0 18.86 37.72 56.58} {row 3 scsparefab__tile FS x=0 18.86 37.72 56.58} {strap x=17.12..17.82 y=-0.24..11.12 VPWR vias=4 at y=2.72,8.16 off_met1=0} {strap x=18.06..18.76 y=-0.24..11.12 VGND vias=6 at y=0,5.44,10.88 off_met1=0} {strap x=35.98..36.68 y=-0.24..11.12 VPWR vias=4 at y=2.72,8.16 off_met1=0} {strap x=36.92..37.62 y=-0.24..11.12 VGND vias=6 at y=0,5.44,10.88 off_met1=0} {strap x=54.84..55.54 y=-0.24..11.12 VPWR vias=4 at y=2.72,8.16 off_met1=0} {strap x=55.78..56.48 y=-0.24..11.12 VGND vias=6 at y=0,5.44,10.88 off_met1=0} {strap x=73.7..74.4 y=-0.24..11.12 VPWR vias=4 at y=2.72,8.16 off_met1=0} {strap x=74.64..75.34 y=-0.24..11.12 VGND vias=6 at y=0,5.44,10.88 off_met1=0} {vias 40}}}

test array-2.3 {every spare output has its schematic name on li1 in the top cell} -body {
    lassign [run [python] tests/array_layout.py $array.gds] code output
    list $code [lines_with li1_label $output]
} -result {0 {{li1_labels 48 on_li1 48} {li1_label Xr0c0_aoi_y} {li1_label Xr0c0_inv_y} {li1_label Xr0c0_nand_y}}}

test array-2.4 {the bench's n-well diode has the GDS's merged n-well area and perimeter} -body {
    lassign [run [python] tests/array_layout.py $array.gds] code output
    set channel [open benches/array.sp r]
    set deck [read $channel]
    close $channel
    regexp -line {^dwell .* area=(\S+) pj=(\S+)$} $deck -> area perimeter
    list $code [lines_with nwell $output] "nwell 2 area $area perimeter $perimeter"
} -result {0 {{nwell 2 area 429.1412 perimeter 314.600}} {nwell 2 area 429.1412 perimeter 314.6}}

test array-2.5 {the LEF is a block with VPWR and VGND on met2} -body {
    list [lef_value $array.lef CLASS] [lef_value $array.lef SIZE] [lef_pins $array.lef]
} -result {BLOCK {75.440 BY 11.360} {VGND {use GROUND layers met2} VPWR {use POWER layers {met2 nwell}}}}

# Bench figures at both corners, from one run of each bench
set runs [scratch array-figures]
set figures [file join $runs figures.txt]
lassign [run signoff extract signoff/scsparefab.toml scsparefab__decap_4 scsparefab__array_4x4 -j 2 \
    --to $runs/extracted --out $runs/extract] extract_code extract_output
lassign [run signoff sim signoff/scsparefab.toml decap4 -j 2 --out $runs/decap4] decap_code decap_output
lassign [run signoff sim signoff/scsparefab.toml array -j 2 --out $runs/array] array_code array_output
set channel [open $figures w]
puts $channel $decap_output
puts $channel $array_output
close $channel

test array-3.1 {the netlists are extracted and both benches run at both corners} -body {
    list $extract_code $decap_code $array_code \
        [llength [regexp -all -line -inline {^array \S+: wrong_outputs=\S+, leak_pa=\S+, c_ff=\S+$} $array_output]]
} -result {0 0 0 2}

# Hand capacitance: 16 times the decap4 bench's c_ff plus the Liberty input
# capacitance of the six tied inputs of each tile (inv_2 A, nand2_1 A and B,
# aoi21_1 A1, A2 and B1). It leaves out the ties' own devices, the junctions
# and the wiring, and the pin capacitance is taken over a full swing, which
# overstates a gate tied high.
test array-3.2 {c_ff at tt is 16 decap_4 plus the tied inputs, within 0.75 to 1.33} -body {
    lindex [run {*}$hand capacitance $figures tt_025C_1v80 tiles/scsparefab__array_4x4.cdl \
        $tile.spares lib/scsparefab__tt_025C_1v80.lib] 0
} -result 0

# Hand leakage: 16 times the least leakage state of inv_2, nand2_1 and
# aoi21_1 in our ss Liberty, over vdd, plus the n-well junction's js A + jsw P
# at 100 C. The ties, tap, fill and decap add nothing at DC in it.
test array-3.3 {leak_pa at ss is 16 sets of least leakage states plus the n-well, within 0.75 to 1.33} -body {
    lindex [run {*}$hand leakage $figures ss_100C_1v60 tiles/scsparefab__array_4x4.cdl \
        lib/scsparefab__ss_100C_1v60.lib benches/array.sp $diode_card] 0
} -result 0

# Stand-ins: two tiles, decap 10 fF, inv_2 A 5 fF, so 30 fF; least states
# 0.002 nW each at 2 V and a 1 um2, 1 um n-well at 1 fA each, so 6.002 pA
test array-4.1 {the hand capacitance of the stand-ins} -body {
    run {*}$hand capacitance $cases/figures.txt tt $cases/two_tiles.cdl $cases/one.spares $cases/small.lib
} -result {0 {array_hand: capacitance: hand 30 fF (2 tiles, each decap_4 10.00 fF and tied inputs 5.00 fF), measured 30 fF, ratio 1.000, within 0.75 to 1.33}}

test array-4.2 {the hand leakage takes the least state whether it comes first or last} -body {
    run {*}$hand leakage $cases/figures.txt tt $cases/two_tiles.cdl $cases/small.lib \
        $cases/diode.sp tests/cases/decap/diode.spice
} -result {0 {array_hand: leakage: hand 6.002 pA (spare gates of 2 tiles 6.00 pA in states !A, !A&!B, A1&A2&B1, n-well 0.00 pA at 30 C), measured 6.002 pA, ratio 1.000, within 0.75 to 1.33}}

test array-4.3 {a capacitance just past either limit fails, just inside passes} -body {
    lmap measured {22.49 22.51 39.89 39.91} {
        set path [file join [scratch array-limit-$measured] figures.txt]
        set channel [open $path w]
        puts $channel "decap4 tt: leak_fa=1, c_ff=10\narray tt: wrong_outputs=0, leak_pa=6.002, c_ff=$measured"
        close $channel
        lindex [run {*}$hand capacitance $path tt $cases/two_tiles.cdl $cases/one.spares $cases/small.lib] 0
    }
} -result {1 0 0 1}

test array-4.4 {a leakage just past either limit fails, just inside passes} -body {
    lmap measured {4.50 4.51 7.98 7.99} {
        set path [file join [scratch array-limit-$measured] figures.txt]
        set channel [open $path w]
        puts $channel "array tt: wrong_outputs=0, leak_pa=$measured, c_ff=30"
        close $channel
        lindex [run {*}$hand leakage $path tt $cases/two_tiles.cdl $cases/small.lib \
            $cases/diode.sp tests/cases/decap/diode.spice] 0
    }
} -result {1 0 0 1}

test array-4.5 {a missing, doubled or garbled bench figure fails} -body {
    list [run {*}$hand capacitance $cases/no_c_ff.txt tt $cases/two_tiles.cdl $cases/one.spares $cases/small.lib] \
        [run {*}$hand capacitance $cases/twice.txt tt $cases/two_tiles.cdl $cases/one.spares $cases/small.lib] \
        [run {*}$hand leakage $cases/garbled.txt tt $cases/two_tiles.cdl $cases/small.lib \
            $cases/diode.sp tests/cases/decap/diode.spice] \
        [lindex [run {*}$hand capacitance $cases/figures.txt ss $cases/two_tiles.cdl $cases/one.spares $cases/small.lib] 0]
} -result {{2 {array_hand: error: the figures hold 0 values of array c_ff at tt, not one}} {2 {array_hand: error: the figures hold 2 values of array c_ff at tt, not one}} {2 {array_hand: error: array leak_pa at tt is not a number: '6.0x2'}} 2}

test array-4.6 {a missing file, a CDL without tiles, a Liberty without vdd, an unknown pin and a bench without diode fail} -body {
    list [run {*}$hand capacitance $cases/absent.txt tt $cases/two_tiles.cdl $cases/one.spares $cases/small.lib] \
        [lindex [run {*}$hand capacitance $cases/figures.txt tt $cases/no_tile.cdl $cases/one.spares $cases/small.lib] 0] \
        [lindex [run {*}$hand leakage $cases/figures.txt tt $cases/two_tiles.cdl $cases/no_voltage.lib \
            $cases/diode.sp tests/cases/decap/diode.spice] 0] \
        [run {*}$hand capacitance $cases/figures.txt tt $cases/two_tiles.cdl $cases/unknown_pin.spares $cases/small.lib] \
        [run {*}$hand leakage $cases/figures.txt tt $cases/two_tiles.cdl $cases/small.lib \
            $cases/no_diode.sp tests/cases/decap/diode.spice]
} -result {{2 {array_hand: error: no figures at tests/cases/array/absent.txt}} 2 2 {2 {array_hand: error: the Liberty has no capacitance of scsparefab__inv_2 C}} {2 {array_hand: error: tests/cases/array/no_diode.sp has no n-well diode}}}

cleanupTests
