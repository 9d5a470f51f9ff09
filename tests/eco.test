source [file join [file dirname [file normalize [info script]]] common.tcl]

set array build/array/scsparefab__array_4x4
set array_cdl tiles/scsparefab__array_4x4.cdl
set spares tiles/scsparefab__tile.spares

# The ECO that make builds and sign-off judges
set signed_off {1 2 nand2_1 3 0 aoi21_1 3 0 inv_2}
set eco build/eco/scsparefab__array_4x4_eco_r1c2_nand2_1_r3c0_aoi21_1_inv_2

# Runs the ECO script from the folder, which also takes its output
# The paths are made absolute and the list is passed as it is.
proc eco {folder args} {
    eco_with $folder $::array.mag $::array_cdl $::spares {*}$args
}

proc eco_with {folder mag cdl spares args} {
    set paths [lmap path [list scripts/eco.tcl $folder $mag $cdl $spares] {file join $::root $path}]
    set here [pwd]
    cd $folder
    try {
        return [run {*}[magic_command] {*}$paths {*}$args]
    } finally {
        cd $here
    }
}

# Lines of one subcircuit in a CDL file, from .SUBCKT to .ENDS
proc subckt {path name} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines "^\\.SUBCKT $name\\s"]
    if {$start < 0} {
        error "$path has no .SUBCKT $name"
    }
    set end [lsearch -start $start -regexp $lines {^\.ENDS}]
    return [lrange $lines $start $end]
}

proc instance {block name} {
    regexp -all -inline {\S+} [lsearch -inline -regexp $block "^$name\\s"]
}

proc ports {block} {
    lrange [regexp -all -inline {\S+} [lindex $block 0]] 2 end
}

# Nets on a HI output in a tile's schematic
proc tied {block} {
    set nets {}
    foreach line [lsearch -all -inline -regexp $block {scsparefab__tiehilo_1\s*$}] {
        lappend nets [lindex [regexp -all -inline {\S+} $line] 1]
    }
    return $nets
}

# Argument checking
set refused [scratch eco_refused]

test eco-1.1 {an unknown gate is refused} -body {
    lassign [eco $refused 1 2 nor2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: unknown gate "nor2_1"; the tile's spare gates are inv_2, nand2_1, aoi21_1}}}

test eco-1.2 {row 4 is outside the array} -body {
    lassign [eco $refused 4 2 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: row 4 is outside the 4 x 4 array (0 to 3)}}}

test eco-1.3 {column -1 is outside the array} -body {
    lassign [eco $refused 1 -1 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: column -1 is outside the 4 x 4 array (0 to 3)}}}

test eco-1.4 {a row that is no number is refused} -body {
    lassign [eco $refused x 2 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: row "x" is not a whole number}}}

test eco-1.5 {a missing array layout is an error} -body {
    lassign [eco_with $refused build/tests/eco/eco_refused/absent.mag $array_cdl $spares 1 2 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: build/tests/eco/eco_refused/absent.mag is missing}}}

test eco-1.6 {a list that is no whole number of triples is refused} -body {
    lassign [eco $refused 1 2 nand2_1 3 0] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: the list has 5 words, not a whole number of ROW COLUMN GATE triples}}}

test eco-1.7 {a gate given twice at one position is refused, in any spelling of the position} -body {
    lassign [eco $refused 1 2 nand2_1 3 0 inv_2 01 2 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: nand2_1 at row 1 column 2 is given twice}}}

test eco-1.8 {an empty list is refused} -body {
    lassign [eco $refused] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: usage: magic ... eco.tcl OUTDIR ARRAY.mag ARRAY.cdl TILE.spares ROW COLUMN GATE ...}}}

test eco-1.9 {a missing spares file is an error} -body {
    lassign [eco_with $refused $array.mag $array_cdl tests/cases/eco/absent.spares 1 2 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: tests/cases/eco/absent.spares is missing}}}

test eco-1.10 {a spares file with an unbalanced brace is an error} -body {
    lassign [eco_with $refused $array.mag $array_cdl tests/cases/eco/garbled.spares 1 2 inv_2] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: tests/cases/eco/garbled.spares is not a Tcl dict of spare gates}}}

test eco-1.11 {a spare gate without tie boxes is an error} -body {
    lassign [eco_with $refused $array.mag $array_cdl tests/cases/eco/no_ties.spares 1 2 inv_2] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: tests/cases/eco/no_ties.spares: nand2_1 has no ties}}}

test eco-1.12 {a tie box of three numbers is an error} -body {
    lassign [eco_with $refused $array.mag $array_cdl tests/cases/eco/bad_box.spares 1 2 inv_2] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: tests/cases/eco/bad_box.spares: nand2_1: tie box "1139 230 1173" is not four whole numbers}}}

test eco-1.13 {a missing array schematic is an error} -body {
    lassign [eco_with $refused $array.mag tests/cases/eco/absent.cdl $spares 1 2 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: tests/cases/eco/absent.cdl is missing}}}

test eco-1.14 {an array schematic without the array's subcircuit is an error} -body {
    lassign [eco_with $refused $array.mag tests/cases/eco/no_array.cdl $spares 1 2 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: tests/cases/eco/no_array.cdl has no .SUBCKT scsparefab__array_4x4}}}

test eco-1.15 {an array schematic without the tile at the position is an error} -body {
    lassign [eco_with $refused $array.mag tests/cases/eco/no_instance.cdl $spares 1 2 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: tests/cases/eco/no_instance.cdl: 0 instances named Xr1c2, expected one}}}

test eco-1.16 {an array schematic cut short is an error} -body {
    lassign [eco_with $refused $array.mag tests/cases/eco/truncated.cdl $spares 1 2 nand2_1] code output
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: tests/cases/eco/truncated.cdl: .SUBCKT scsparefab__array_4x4 has no .ENDS}}}

test eco-1.17 {nothing is written when the arguments are refused} -body {
    glob -nocomplain -directory $refused *.mag *.gds *.cdl *.lef *.v
} -result {}

# Names
test eco-2.1 {a list names its spares by position, whatever their order} -body {
    list [lindex [run tclsh scripts/eco_list.tcl {*}$signed_off] 1] \
        [lindex [run tclsh scripts/eco_list.tcl 3 0 inv_2 1 2 nand2_1 3 0 aoi21_1] 1]
} -result [lrepeat 2 {scsparefab__array_4x4_eco_r1c2_nand2_1_r3c0_aoi21_1_inv_2 scsparefab__tile_eco_r1c2_nand2_1 scsparefab__tile_eco_r3c0_aoi21_1_inv_2}]

test eco-2.2 {the name script refuses a short list} -body {
    run tclsh scripts/eco_list.tcl 1 2
} -result {1 {eco: error: the list has 2 words, not a whole number of ROW COLUMN GATE triples}}

test eco-2.3 {make refuses a short list} -body {
    lassign [run make --no-print-directory -n eco ECO=1\ 2] code output
    list $code [lines_with "eco: error" $output]
} -result {2 {{eco: error: the list has 2 words, not a whole number of ROW COLUMN GATE triples}}}

test eco-2.4 {the built ECO is up to date, and another gate at the same position is built anew} -body {
    set built [lindex [run make --no-print-directory -q $eco.mag $eco.cdl $eco.v] 0]
    lassign [run make --no-print-directory -n eco ECO=1\ 2\ inv_2] code output
    set output [string map [list \\\n " "] $output]
    list $built $code [regexp {scripts/eco\.tcl .*scsparefab__tile\.spares 1 2 inv_2 } $output] \
        [regexp {metal_only\.py \S+ build/eco/scsparefab__array_4x4_eco_r1c2_inv_2\.gds} $output]
} -result {0 0 1 1}

# A changed gate at a position already built
set changed [scratch eco_changed]
lassign [eco $changed 1 2 nand2_1] first_code first_output
set first_cdl [read_text $changed/scsparefab__array_4x4_eco_r1c2_nand2_1.cdl]
lassign [eco $changed 1 2 inv_2] second_code second_output

test eco-3.1 {nand2_1 and then inv_2 at row 1 column 2 are both built} -body {
    list $first_code $second_code [lines_with "eco: scsparefab" $second_output]
} -result {0 0 {{eco: scsparefab__array_4x4_eco_r1c2_inv_2: 1 spare gates in 1 tiles freed as 2 pins}}}

test eco-3.2 {the inv_2 ECO leaves the nand2_1 ECO as it was} -body {
    list [lsort [lmap path [glob -directory $changed *.mag *.cdl *.v] {file tail $path}]] \
        [expr {[read_text $changed/scsparefab__array_4x4_eco_r1c2_nand2_1.cdl] eq $first_cdl}]
} -result {{scsparefab__array_4x4_eco_r1c2_inv_2.cdl scsparefab__array_4x4_eco_r1c2_inv_2.mag scsparefab__array_4x4_eco_r1c2_inv_2.v scsparefab__array_4x4_eco_r1c2_nand2_1.cdl scsparefab__array_4x4_eco_r1c2_nand2_1.mag scsparefab__array_4x4_eco_r1c2_nand2_1.v scsparefab__tile_eco_r1c2_inv_2.mag scsparefab__tile_eco_r1c2_nand2_1.mag} 1}

test eco-3.3 {the inv_2 ECO frees inv_2 alone} -body {
    set block [subckt $changed/scsparefab__array_4x4_eco_r1c2_inv_2.cdl scsparefab__tile_eco_r1c2_inv_2]
    list [ports $block] [instance $block Xinv] [instance $block Xnand]
} -result {{r1c2_inv_2_A r1c2_inv_2_Y VGND VPWR} {Xinv r1c2_inv_2_A VGND VGND VPWR VPWR r1c2_inv_2_Y scsparefab__inv_2} {Xnand nand_ab nand_ab VGND VGND VPWR VPWR nand_y scsparefab__nand2_1}}

# Two gates of one tile, in an unflipped row
set pair [scratch eco_pair]
lassign [eco $pair 0 1 nand2_1 0 1 aoi21_1] pair_code pair_output
set pair_name scsparefab__array_4x4_eco_r0c1_aoi21_1_nand2_1

test eco-4.1 {nand2_1 and aoi21_1 of one tile make one tile copy} -body {
    list $pair_code [lines_with "eco: " $pair_output] \
        [lsort [lmap path [glob -directory $pair *.mag] {file tail $path}]]
} -result {0 {{eco: scsparefab__array_4x4_eco_r0c1_aoi21_1_nand2_1: 2 spare gates in 1 tiles freed as 7 pins} {eco: 6 of 6 files written}} {scsparefab__array_4x4_eco_r0c1_aoi21_1_nand2_1.mag scsparefab__tile_eco_r0c1_aoi21_1_nand2_1.mag}}

test eco-4.2 {in the copy both gates' inputs are ports on no tie, and inv_2 keeps its tie} -body {
    set block [subckt $pair/$pair_name.cdl scsparefab__tile_eco_r0c1_aoi21_1_nand2_1]
    list [ports $block] [instance $block Xaoi] [instance $block Xnand] [tied $block]
} -result {{r0c1_aoi21_1_A1 r0c1_aoi21_1_A2 r0c1_aoi21_1_B1 r0c1_aoi21_1_Y r0c1_nand2_1_A r0c1_nand2_1_B r0c1_nand2_1_Y VGND VPWR} {Xaoi r0c1_aoi21_1_A1 r0c1_aoi21_1_A2 r0c1_aoi21_1_B1 VGND VGND VPWR VPWR r0c1_aoi21_1_Y scsparefab__aoi21_1} {Xnand r0c1_nand2_1_A r0c1_nand2_1_B VGND VGND VPWR VPWR r0c1_nand2_1_Y scsparefab__nand2_1} {inv_a nand_ab aoi_a aoi_b1}}

test eco-4.3 {the pair changes no layer below li1} -body {
    lassign [run [python] scripts/metal_only.py $array.gds $pair/$pair_name.gds] code output
    list $code [lines_with metal_only: $output]
} -result {0 {{metal_only: 15 layers below li1 compared, 0 differ}}}

test eco-4.4 {the layout's labels in the copy are the schematic's ports} -body {
    set labels {}
    foreach line [split [read_text $pair/scsparefab__tile_eco_r0c1_aoi21_1_nand2_1.mag] \n] {
        if {[regexp {^flabel metal2 .* (\S+)$} $line -> name]} {
            lappend labels $name
        }
    }
    lsort $labels
} -result {r0c1_aoi21_1_A1 r0c1_aoi21_1_A2 r0c1_aoi21_1_B1 r0c1_aoi21_1_Y r0c1_nand2_1_A r0c1_nand2_1_B r0c1_nand2_1_Y}

# Row 3 column 3 is the last tile, in a flipped row
set corner [scratch eco_corner]
lassign [eco $corner 3 3 aoi21_1] corner_code corner_output

test eco-4.5 {row 3 column 3 passes argument checking and is built} -body {
    list $corner_code [lines_with "eco: " $corner_output]
} -result {0 {{eco: scsparefab__array_4x4_eco_r3c3_aoi21_1: 1 spare gates in 1 tiles freed as 4 pins} {eco: 6 of 6 files written}}}

test eco-4.6 {the row 3 column 3 ECO changes no layer below li1} -body {
    lassign [run [python] scripts/metal_only.py $array.gds $corner/scsparefab__array_4x4_eco_r3c3_aoi21_1.gds] code output
    list $code [lines_with metal_only: $output]
} -result {0 {{metal_only: 15 layers below li1 compared, 0 differ}}}

# Metal-only comparison
set cases [scratch metal_only]

test eco-5.1 {the built ECO changes no layer below li1} -body {
    lassign [run [python] scripts/metal_only.py $array.gds $eco.gds] code output
    list $code [lines_with metal_only: $output]
} -result {0 {{metal_only: 15 layers below li1 compared, 0 differ}}}

test eco-5.2 {one poly rectangle moved one grid step fails, with its layer and place} -body {
    run [python] tests/cases/metal_only/move_poly.py $eco.gds scsparefab__nand2_1 $cases/moved.gds
    lassign [run [python] scripts/metal_only.py $array.gds $cases/moved.gds] code output
    list $code [lindex [lines_with metal_only: $output] 0] [lindex [lines_with metal_only: $output] end]
} -result {1 {metal_only: poly.drawing 66/20 differs at (7.970, 1.335) to (7.975, 2.605) um} {metal_only: 15 layers below li1 compared, 1 differ}}

test eco-5.3 {the moved poly fails in either order of the files} -body {
    lassign [run [python] scripts/metal_only.py $cases/moved.gds $array.gds] code output
    list $code [lindex [lines_with metal_only: $output] end]
} -result {1 {metal_only: 15 layers below li1 compared, 1 differ}}

test eco-5.4 {a missing GDS is an error} -body {
    lassign [run [python] scripts/metal_only.py $array.gds $cases/absent.gds] code output
    list $code [lines_with metal_only: $output]
} -result [list 2 [list "metal_only: error: $cases/absent.gds: missing"]]

test eco-5.5 {an empty GDS file is an error} -body {
    close [open $cases/empty.gds w]
    lassign [run [python] scripts/metal_only.py $cases/empty.gds $eco.gds] code output
    list $code [lines_with metal_only: $output]
} -result [list 2 [list "metal_only: error: $cases/empty.gds: empty file"]]

test eco-5.6 {a GDS with no shapes is an error, not a pass} -body {
    run [python] tests/cases/metal_only/empty_top.py $cases/empty_top.gds
    lassign [run [python] scripts/metal_only.py $array.gds $cases/empty_top.gds] code output
    list $code [llength [lines_with "metal_only: error: $cases/empty_top.gds has no" $output]]
} -result {2 10}

test eco-5.7 {two empty GDS files are an error} -body {
    lassign [run [python] scripts/metal_only.py $cases/empty_top.gds $cases/empty_top.gds] code output
    list $code [llength [lines_with "metal_only: error:" $output]]
} -result {2 20}

# Views of the signed-off ECO
set block [subckt $eco.cdl scsparefab__array_4x4_eco_r1c2_nand2_1_r3c0_aoi21_1_inv_2]
set nand_copy [subckt $eco.cdl scsparefab__tile_eco_r1c2_nand2_1]
set pair_copy [subckt $eco.cdl scsparefab__tile_eco_r3c0_aoi21_1_inv_2]
set tile [subckt $eco.cdl scsparefab__tile]
set freed {r1c2_nand2_1_A r1c2_nand2_1_B r1c2_nand2_1_Y r3c0_aoi21_1_A1 r3c0_aoi21_1_A2 r3c0_aoi21_1_B1 r3c0_aoi21_1_Y r3c0_inv_2_A r3c0_inv_2_Y}

test eco-6.1 {the ECO array's ports are the freed pins and the supplies} -body {
    ports $block
} -result [concat $freed VGND VPWR]

test eco-6.2 {the copies sit at row 1 column 2 and row 3 column 0, and every other place holds the tile} -body {
    set masters {}
    foreach line [lsearch -all -inline -regexp $block {^X}] {
        lappend masters [lindex $line end]
    }
    list [instance $block Xr1c2] [instance $block Xr3c0] [llength [lsearch -all $masters scsparefab__tile]]
} -result {{Xr1c2 r1c2_nand2_1_A r1c2_nand2_1_B r1c2_nand2_1_Y VGND VPWR scsparefab__tile_eco_r1c2_nand2_1} {Xr3c0 r3c0_aoi21_1_A1 r3c0_aoi21_1_A2 r3c0_aoi21_1_B1 r3c0_aoi21_1_Y r3c0_inv_2_A r3c0_inv_2_Y VGND VPWR scsparefab__tile_eco_r3c0_aoi21_1_inv_2} 14}

test eco-6.3 {in the r1c2 copy nand2_1's inputs are ports on no tie} -body {
    list [instance $nand_copy Xnand] [tied $nand_copy]
} -result {{Xnand r1c2_nand2_1_A r1c2_nand2_1_B VGND VGND VPWR VPWR r1c2_nand2_1_Y scsparefab__nand2_1} {inv_a nand_ab aoi_a aoi_b1}}

test eco-6.4 {in the r3c0 copy aoi21_1 and inv_2 are both freed} -body {
    list [instance $pair_copy Xinv] [instance $pair_copy Xaoi] [instance $pair_copy Xnand]
} -result {{Xinv r3c0_inv_2_A VGND VGND VPWR VPWR r3c0_inv_2_Y scsparefab__inv_2} {Xaoi r3c0_aoi21_1_A1 r3c0_aoi21_1_A2 r3c0_aoi21_1_B1 VGND VGND VPWR VPWR r3c0_aoi21_1_Y scsparefab__aoi21_1} {Xnand nand_ab nand_ab VGND VGND VPWR VPWR nand_y scsparefab__nand2_1}}

test eco-6.5 {the tile itself keeps its ties} -body {
    list [instance $tile Xnand] [instance $tile Xinv]
} -result {{Xnand nand_ab nand_ab VGND VGND VPWR VPWR nand_y scsparefab__nand2_1} {Xinv inv_a VGND VGND VPWR VPWR inv_y scsparefab__inv_2}}

test eco-6.6 {the model assigns each freed output from its own inputs} -body {
    lsearch -all -inline -regexp [split [read_text $eco.v] \n] {^\s*assign }
} -result {{    assign r1c2_nand2_1_Y = ~(r1c2_nand2_1_A & r1c2_nand2_1_B);} {    assign r3c0_aoi21_1_Y = ~((r3c0_aoi21_1_A1 & r3c0_aoi21_1_A2) | r3c0_aoi21_1_B1);} {    assign r3c0_inv_2_Y = ~r3c0_inv_2_A;}}

test eco-6.7 {the LEF has every freed pin on met2} -body {
    set pins [lef_pins $eco.lef]
    list [lsort [dict keys $pins]] [lsort -unique [lmap pin $freed {dict get $pins $pin layers}]]
} -result [list [lsort [concat $freed VGND VPWR]] met2]

test eco-6.8 {the array's output labels of the freed gates are gone, and the others stay} -body {
    set labels {}
    foreach line [split [read_text $eco.mag] \n] {
        if {[regexp {^flabel locali .* (X\S+)$} $line -> name]} {
            lappend labels $name
        }
    }
    list [llength $labels] [lmap name {Xr1c2_nand_y Xr3c0_aoi_y Xr3c0_inv_y Xr1c2_inv_y Xr3c0_nand_y} {expr {$name in $labels}}]
} -result {45 {0 0 0 1 1}}

cleanupTests
