source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char common.tcl]

set inv scsparefab__inv_2
set netlist build/extracted/$inv.spice

# Entry of a table of the tt Liberty at slew 0.05 ns and load 0.005 pF
proc table_entry {cell pin table} {
    set library [char::read_liberty build/lib/scsparefab__tt_025C_1v80.lib]
    set body [char::liberty_cell [lindex $library 2] $cell]
    foreach {name group} [char::liberty_groups $body pin] {
        if {[lindex $name 0] ne $pin} {
            continue
        }
        if {$table eq "capacitance"} {
            return [char::liberty_attribute $group capacitance]
        }
        foreach kind {timing internal_power} {
            foreach {-> inner} [char::liberty_groups $group $kind] {
                set found [char::liberty_groups $inner $table]
                if {[llength $found] == 2} {
                    set parsed [char::liberty_table [lindex $found 1] $cell]
                    return [char::interpolate $parsed 0.05 0.005 $cell]
                }
            }
        }
    }
    error "$cell $pin has no $table"
}

# Input capacitance by hand: gate area times Cox plus both overlaps of every
# device on A, and the extracted wiring at A. Model card values are those of
# the tt bins for L = 0.15 um and W from 0.55 to 1 um in the kit's continuous
# models (nshort_model.40 and phighvt_model.40): toxe 4.148 and 4.23 nm,
# cgso = cgdo 2.449e-10 and 5.932e-11 F/m, and for the pfet cgsl = cgdl 7.514e-12 F/m.
# The simulated charge over the swing comes out lower than this, because
# the channel is not inverted over the whole swing, so the bound is asymmetric.
test char_hand-1.1 {inv_2 input capacitance is near gate area times Cox plus overlap} -body {
    set epsilon [expr {3.9 * 8.854e-12}]
    set models [dict create \
        sky130_fd_pr__nfet_01v8 [list [expr {$epsilon / 4.148e-9}] [expr {2 * 2.449068e-10}]] \
        sky130_fd_pr__pfet_01v8_hvt [list [expr {$epsilon / 4.23e-9}] [expr {2 * (5.93202e-11 + 7.513892e-12)}]]]
    set hand 0.0
    set devices 0
    foreach line [split [char::read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]] && [lindex $words 2] eq "A"} {
            lassign [dict get $models [lindex $words 5]] cox overlap
            regexp {\mw=([0-9.]+)} $line -> width
            regexp {\ml=([0-9.]+)} $line -> length
            set width [expr {$width * 1e-6}]
            set length [expr {$length * 1e-6}]
            set hand [expr {$hand + $cox * $width * $length + $overlap * $width}]
            incr devices
        } elseif {[string match C* [lindex $words 0]] && "A" in [lrange $words 1 2]} {
            set hand [expr {$hand + [lindex $words 3]}]
        }
    }
    set hand [expr {$hand * 1e12}]
    set liberty [table_entry $inv A capacitance]
    set ratio [expr {$liberty / $hand}]
    list $devices [expr {$ratio > 0.7 && $ratio < 1.15}] [format "%.4f pF by hand, %.4f in Liberty" $hand $liberty]
} -match glob -result {4 1 *}

# Supply energy per output edge in a second simulation, written apart from
# the characteriser: one transient with both edges and .meas integrals
test char_hand-2.1 {inv_2 rise and fall energy agree with a second simulation} -body {
    set folder [scratch char_hand_energy]
    set deck [string map [list \
        @LIB@ $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
        @NETLIST@ [file normalize $netlist]] [char::read_file tests/cases/char/inv2_energy.sp]]
    char::write_file $folder/energy.sp $deck
    lassign [run ngspice -b $folder/energy.sp] code output
    if {![regexp -line {^charges (\S+) (\S+) (\S+) (\S+)$} $output -> rise_vpwr rise_vpb fall_vpwr fall_vpb]} {
        error "no charges in the second simulation: $output"
    }
    set load 5e-15
    set rise [expr {(-1.8 * ($rise_vpwr + $rise_vpb) - $load * 1.8 * 1.8) * 1e12}]
    set fall [expr {-1.8 * ($fall_vpwr + $fall_vpb) * 1e12}]
    set liberty_rise [table_entry $inv Y rise_power]
    set liberty_fall [table_entry $inv Y fall_power]
    list $code [expr {abs($liberty_rise - $rise) < 0.05 * abs($rise)}] \
        [expr {abs($liberty_fall - $fall) < 0.05 * abs($fall)}] \
        [format "rise %.5f pJ, fall %.5f pJ; Liberty %.5f, %.5f" $rise $fall $liberty_rise $liberty_fall]
} -match glob -result {0 1 1 *}

cleanupTests
