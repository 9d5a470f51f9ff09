source [file join [file dirname [file normalize [info script]]] common.tcl]

set array build/array/scsparefab__array_4x4
set array_cdl tiles/scsparefab__array_4x4.cdl
set eco build/eco/scsparefab__array_4x4_eco_r1c2

# Runs the ECO script from the folder, which also takes its output
# The paths are made absolute and the position and gate are passed as they are.
proc eco {folder row column gate} {
    set paths [lmap path [list scripts/eco.tcl $folder $::array.mag $::array_cdl] {file join $::root $path}]
    set here [pwd]
    cd $folder
    try {
        return [run {*}[magic_command] {*}$paths $row $column $gate]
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
    set saved $::array
    set ::array build/tests/eco_refused/absent
    try {
        lassign [eco $refused 1 2 nand2_1] code output
    } finally {
        set ::array $saved
    }
    list $code [lines_with "eco: error" $output]
} -result {1 {{eco: error: build/tests/eco_refused/absent.mag is missing}}}

test eco-1.6 {nothing is written when the arguments are refused} -body {
    glob -nocomplain -directory $refused *.mag *.gds *.cdl *.lef *.v
} -result {}

# Row 3 column 3 is the last tile, in a flipped row, and aoi21_1 has four pins
set corner [scratch eco_corner]
lassign [eco $corner 3 3 aoi21_1] corner_code corner_output

test eco-1.7 {row 3 column 3 passes argument checking and is built} -body {
    list $corner_code [lines_with "eco: " $corner_output]
} -result {0 {{eco: scsparefab__array_4x4_eco_r3c3: aoi21_1 of r3c3 freed as A1, A2, B1, Y, wrote 6 files in build/tests/eco_corner} {eco: 6 of 6 files written}}}

test eco-1.8 {the row 3 column 3 ECO changes no layer below li1} -body {
    lassign [run [python] scripts/metal_only.py $array.gds $corner/scsparefab__array_4x4_eco_r3c3.gds] code output
    list $code [lines_with metal_only: $output]
} -result {0 {{metal_only: 15 layers below li1 compared, 0 differ}}}

# Metal-only comparison
set cases [scratch metal_only]

test eco-2.1 {the built ECO changes no layer below li1} -body {
    lassign [run [python] scripts/metal_only.py $array.gds $eco.gds] code output
    list $code [lines_with metal_only: $output]
} -result {0 {{metal_only: 15 layers below li1 compared, 0 differ}}}

test eco-2.2 {one poly rectangle moved one grid step fails, with its layer and place} -body {
    run [python] tests/cases/metal_only/move_poly.py $eco.gds scsparefab__nand2_1 $cases/moved.gds
    lassign [run [python] scripts/metal_only.py $array.gds $cases/moved.gds] code output
    list $code [lindex [lines_with metal_only: $output] 0] [lindex [lines_with metal_only: $output] end]
} -result {1 {metal_only: poly.drawing 66/20 differs at (7.125, 1.335) to (7.130, 2.605) um} {metal_only: 15 layers below li1 compared, 1 differ}}

test eco-2.3 {the moved poly fails in either order of the files} -body {
    lassign [run [python] scripts/metal_only.py $cases/moved.gds $array.gds] code output
    list $code [lindex [lines_with metal_only: $output] end]
} -result {1 {metal_only: 15 layers below li1 compared, 1 differ}}

test eco-2.4 {a missing GDS is an error} -body {
    lassign [run [python] scripts/metal_only.py $array.gds $cases/absent.gds] code output
    list $code [lines_with metal_only: $output]
} -result [list 2 [list "metal_only: error: $cases/absent.gds: missing"]]

test eco-2.5 {an empty GDS file is an error} -body {
    close [open $cases/empty.gds w]
    lassign [run [python] scripts/metal_only.py $cases/empty.gds $eco.gds] code output
    list $code [lines_with metal_only: $output]
} -result [list 2 [list "metal_only: error: $cases/empty.gds: empty file"]]

test eco-2.6 {a GDS with no shapes is an error, not a pass} -body {
    run [python] tests/cases/metal_only/empty_top.py $cases/empty_top.gds
    lassign [run [python] scripts/metal_only.py $array.gds $cases/empty_top.gds] code output
    list $code [llength [lines_with "metal_only: error: $cases/empty_top.gds has no" $output]]
} -result {2 10}

test eco-2.7 {two empty GDS files are an error} -body {
    lassign [run [python] scripts/metal_only.py $cases/empty_top.gds $cases/empty_top.gds] code output
    list $code [llength [lines_with "metal_only: error:" $output]]
} -result {2 20}

# Written CDL
set block [subckt $eco.cdl scsparefab__array_4x4_eco_r1c2]
set copy [subckt $eco.cdl scsparefab__tile_eco_r1c2]
set tile [subckt $eco.cdl scsparefab__tile]

test eco-3.1 {the ECO array's ports are the freed nets and the supplies} -body {
    lrange [regexp -all -inline {\S+} [lindex $block 0]] 2 end
} -result {A B Y VGND VPWR}

test eco-3.2 {the copy sits at row 1 column 2 and every other place holds the tile} -body {
    set masters {}
    foreach line [lsearch -all -inline -regexp $block {^X}] {
        lappend masters [lindex $line 0] [lindex $line end]
    }
    list [instance $block Xr1c2] [llength [lsearch -all $masters scsparefab__tile]]
} -result {{Xr1c2 A B Y VGND VPWR scsparefab__tile_eco_r1c2} 15}

test eco-3.3 {in the copy nand2_1's pins are ports and its inputs are on no tie} -body {
    set ports [lrange [regexp -all -inline {\S+} [lindex $copy 0]] 2 end]
    set tied {}
    foreach line [lsearch -all -inline -regexp $copy {scsparefab__tiehilo_1\s*$}] {
        lappend tied {*}[lrange [regexp -all -inline {\S+} $line] 1 2]
    }
    list $ports [instance $copy Xnand] [lmap net {A B} {expr {$net in $tied}}]
} -result {{A B Y VGND VPWR} {Xnand A B VGND VGND VPWR VPWR Y scsparefab__nand2_1} {0 0}}

test eco-3.4 {the tile itself keeps its ties} -body {
    instance $tile Xnand
} -result {Xnand nand_ab nand_ab VGND VGND VPWR VPWR nand_y scsparefab__nand2_1}

cleanupTests
