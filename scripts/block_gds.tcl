# Writes a routed block's GDS from its DEF with our .mag cells:
# magic ... block_gds.tcl OUT.gds TECH.lef BLOCK.def CELL.mag ...
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set loaded 0
set asked -1

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set status [catch {
    source [file join [file dirname [file normalize $script]] magic_common.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] < 4} {
        error "usage: magic ... block_gds.tcl OUT.gds TECH.lef BLOCK.def CELL.mag ..."
    }
    lassign $arguments gds technology_lef def
    set gds [file normalize $gds]
    set mags [lrange $arguments 3 end]
    set asked [llength $mags]
    foreach path [list $technology_lef $def] {
        if {![file isfile $path]} {
            error "[repository_path $path] is missing"
        }
    }

    # Design name and component count from the DEF
    set channel [open $def r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*DESIGN\s+(\S+)\s*;} $text -> design]} {
        error "[repository_path $def] has no DESIGN line"
    }
    if {![regexp -line {^\s*COMPONENTS\s+([0-9]+)\s*;} $text -> components]} {
        error "[repository_path $def] has no COMPONENTS section"
    }

    # Cells first, so that the DEF places these and not empty stand-ins
    set cells {}
    foreach mag $mags {
        lappend cells [load_cell $mag]
        incr loaded
    }
    if {$design in [cellname list allcells]} {
        error "the design $design has the name of a cell already loaded"
    }

    lef read [file normalize $technology_lef]
    load $design
    def read [file normalize $def]
    if {[cellname list window] ne $design} {
        error "Magic shows [cellname list window], not $design, after reading the DEF"
    }

    # Every instance must be one of the loaded cells
    # Magic makes an empty cell for a master it does not know, and the GDS
    # would then hold nothing for it.
    select top cell
    select area
    set instances [lindex [what -list] 2]
    select clear
    set used [dict create]
    foreach instance $instances {
        lassign $instance name master
        if {$master ni $cells} {
            error "instance $name is a $master, which is not among the cells given"
        }
        dict incr used $master
    }
    if {[llength $instances] != $components} {
        error "Magic placed [llength $instances] instances, and the DEF lists $components"
    }

    # No hierarchical fix-up shapes in the top cell
    # Magic's interaction processing clips the implant rules at the edge of
    # each interaction area and left slivers of NSDM (0.01 um high) inside
    # the PSDM of tap_1, which fail nsdm.1. The cells' own bands abut
    # without any help, and the whole GDS still goes through DRC.
    cif *hier write disable
    cif *array write disable

    file delete $gds
    select top cell
    gds write $gds
    check_gds $gds $design
    puts "block_gds: $design: [llength $instances] instances of [dict size $used] cells, wrote [repository_path $gds]"
} message]

if {$status} {
    puts "block_gds: error: $message"
}
if {$asked >= 0} {
    puts "block_gds: $loaded of $asked cells loaded"
}
if {$status || $loaded != $asked} {
    exit 1
}
exit 0
