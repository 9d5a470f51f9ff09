# Antenna repair on the routed block's placement under another tech LEF:
# TECH_LEF=... DEF=... openroad -exit -no_init -threads 1 tests/antenna_repair.tcl
# Prints the change of each cell's count, one line per cell.

read_lef $::env(TECH_LEF)
foreach cell $::env(CELLS) {
    read_lef build/lef/$cell.lef
}
read_liberty build/lib/scsparefab__tt_025C_1v80.lib
read_def $::env(DEF)

# Fillers (LEF class CORE SPACER) and routes out, as before the repair in
# the flow
set block [ord::get_db_block]
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] eq "CORE_SPACER"} {
        odb::dbInst_destroy $instance
    }
}
foreach net [$block getNets] {
    if {[$net getSigType] eq "SIGNAL" && [$net getWire] ne "NULL"} {
        odb::dbWire_destroy [$net getWire]
    }
}

proc counts {block} {
    set counts [dict create]
    foreach instance [$block getInsts] {
        dict incr counts [[$instance getMaster] getName]
    }
    return $counts
}

set_routing_layers -signal met1-met4
global_route
set before [counts $block]
repair_antennas scsparefab__diode_2 -diode_only -iterations 3
set after [counts $block]
foreach cell [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
    set old [expr {[dict exists $before $cell] ? [dict get $before $cell] : 0}]
    set new [expr {[dict exists $after $cell] ? [dict get $after $cell] : 0}]
    if {$old != $new} {
        puts "antenna_repair: $cell $old to $new"
    }
}
puts "antenna_repair: done"
