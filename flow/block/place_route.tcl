# Places and routes parity_compare on our row cells, from the repository root
# BLOCK_DIR=build/block openroad -exit -no_init -threads N flow/block/place_route.tcl
# OpenROAD keeps the thread count of its command line throughout.

set prefix scsparefab__
set output build/block
if {[info exists ::env(BLOCK_DIR)] && $::env(BLOCK_DIR) ne ""} {
    set output $::env(BLOCK_DIR)
}
set technology_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
if {![info exists ::env(CELLS)] || [llength $::env(CELLS)] == 0} {
    error "CELLS is not set; run through make block"
}

# Views
read_lef $technology_lef
foreach cell $::env(CELLS) {
    read_lef build/lef/$cell.lef
}
read_liberty build/lib/scsparefab__tt_025C_1v80.lib
read_verilog $output/parity_compare.v
link_design parity_compare

# Floorplan
initialize_floorplan -site unithd -utilization 40 -aspect_ratio 1 -core_space 5.44

make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

place_pins -hor_layers met3 -ver_layers met2

# Taps at the kit's distance
tapcell -distance 14 -tapcell_master ${prefix}tap_1

# Tie cells
# The revision port is the only constant, and the ties go in before global
# placement so that they are placed with the logic.
insert_tiecells ${prefix}tiehilo_1/HI -prefix tie_high_
insert_tiecells ${prefix}tiehilo_1/LO -prefix tie_low_

# A diode on every input port
# The wiring that reaches a port at the top level is long, so each input
# gets a diode_2 on its net, as shuttle blocks usually have. They go in
# before global placement, which places each near its port and its gates.
set block [ord::get_db_block]
set diode [[ord::get_db] findMaster ${prefix}diode_2]
if {$diode eq "NULL"} {
    error "no LEF of ${prefix}diode_2"
}
set port_diodes 0
foreach port [$block getBTerms] {
    if {[$port getIoType] ne "INPUT"} {
        continue
    }
    set name port_diode_[regsub -all {[^A-Za-z0-9_]} [$port getName] _]
    set instance [odb::dbInst_create $block $diode $name]
    [$instance findITerm DIODE] connect [$port getNet]
    incr port_diodes
}
puts "block: $port_diodes port diodes"

# Power grid
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# Placement
global_placement -density 0.6
detailed_placement
optimize_mirroring
check_placement -verbose

# Global routing and antenna repair
# The repair works on the global routes and places a diode_2 beside each
# gate that it protects, so it comes before the fillers take the free sites.
set_routing_layers -signal met1-met4
set_global_routing_layer_adjustment met1-met4 0.2
global_route
set before [llength [$block getInsts]]
repair_antennas ${prefix}diode_2 -diode_only -iterations 3
puts "block: [expr {[llength [$block getInsts]] - $before}] diodes from antenna repair"
check_placement -verbose

# Fillers, largest first
# Every row cell comes from synthesis, tapcell, tie insertion, the port
# diodes, antenna repair or these fillers, so none is placed by hand.
# cell_count.tcl fails the build if one goes missing.
# The supply pins of the fillers and diodes are joined after they are
# placed, because global_connect only joins the instances that exist when
# it runs.
filler_placement [list ${prefix}decap_8 ${prefix}decap_4 ${prefix}fill_2 ${prefix}fill_1]
global_connect
check_placement -verbose

# Detailed routing
detailed_route -or_seed 7 -output_drc $output/route_drc.rpt

# Antennas on the routed wires
# Sign-off does not judge antennas, so the count is reported for the
# library guide and does not stop the flow.
set antenna_nets [check_antennas -report_file $output/antenna.rpt]
puts "block: $antenna_nets nets with antenna violations"

# Areas for the library guide
report_design_area
set core [[ord::get_db_block] getCoreArea]
set die [[ord::get_db_block] getDieArea]
puts [format "block: die %.3f x %.3f um, core %.2f x %.2f um" \
    [expr {[$die dx] / 1000.0}] [expr {[$die dy] / 1000.0}] \
    [expr {[$core dx] / 1000.0}] [expr {[$core dy] / 1000.0}]]

# Results
write_db $output/parity_compare.odb
write_def $output/parity_compare.def
