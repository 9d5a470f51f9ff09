source [file join [file dirname [file normalize [info script]]] common.tcl]
source benches/tie_ron.tcl

set netlist build/extracted/scsparefab__tiehilo_1.spice

# One comparison run serves the first three tests
lassign [run tclsh benches/tie_ron.tcl $netlist] ron_code ron_output

proc verdict {name} {
    foreach line [lines_with "tie_ron: $name " $::ron_output] {
        if {[regexp {ratio (\S+), (\S+)$} $line -> ratio verdict]} {
            return [list $verdict [expr {$ratio >= 0.7 && $ratio <= 1.4}]]
        }
    }
    return "no verdict for $name in: $::ron_output"
}

test tie-1.1 {HI drop at tt is 1 uA times the pfet's on-resistance} -body {
    verdict hi_drop_mv
} -result {agrees 1}

test tie-1.2 {LO level at tt is 1 uA times the nfet's on-resistance} -body {
    verdict lo_mv
} -result {agrees 1}

test tie-1.3 {the comparison exits 0 with no error} -body {
    list $ron_code [lines_with "tie_ron: error" $ron_output]
} -result {0 {}}

test tie-2.1 {a ratio at either limit agrees} -body {
    list [agrees 0.7 1.0] [agrees 1.4 1.0] [agrees 7.0 10.0] [agrees 14.0 10.0]
} -result {1 1 1 1}

test tie-2.2 {a ratio just past either limit disagrees} -body {
    list [agrees 0.69 1.0] [agrees 1.41 1.0]
} -result {0 0}

test tie-2.3 {a factor of 2 either way, a swapped sign or no product disagrees} -body {
    list [agrees 2.0 1.0] [agrees 0.5 1.0] [agrees -5.85 5.74] [agrees 5.85 -5.74] \
        [agrees 5.85 0] [agrees nan 5.74] [agrees 5.85 inf] [agrees 5.85 {}]
} -result {0 0 0 0 0 0 0 0}

test tie-3.1 {a missing netlist fails and says how to make it} -body {
    run tclsh benches/tie_ron.tcl build/tests/tie/absent.spice
} -result {2 {tie_ron: error: build/tests/tie/absent.spice is missing; signoff extract signoff/scsparefab.toml scsparefab__tiehilo_1 writes it}}

test tie-3.2 {a netlist without the cell fails} -body {
    run tclsh benches/tie_ron.tcl tests/cases/tie/no_cell.spice
} -result {2 {tie_ron: error: tests/cases/tie/no_cell.spice holds no subcircuit scsparefab__tiehilo_1}}

# Without hi_gate and lo_gate the gates could not be held in the sweep
test tie-3.3 {a netlist whose inner nets have other names fails} -body {
    run tclsh benches/tie_ron.tcl tests/cases/tie/renamed.spice
} -result {2 {tie_ron: error: ngspice failed on bench.sp: Error: no such vector as v(xdut.hi_gate).}}

test tie-3.4 {a netlist that ngspice cannot read fails} -body {
    lassign [run tclsh benches/tie_ron.tcl tests/cases/tie/garbled.spice] code output
    list $code [string match "tie_ron: error: ngspice failed on bench.sp: *" $output]
} -result {2 1}

test tie-3.5 {no netlist argument fails} -body {
    run tclsh benches/tie_ron.tcl
} -result {2 {tie_ron: error: usage: tclsh benches/tie_ron.tcl NETLIST}}

# The rejected cross-coupled pair, run from a copy that names the kit's library by its path
test tie-4.1 {the cross-coupled pair still powers up at HI low and LO high} -body {
    set folder [scratch tie]
    set channel [open tests/cases/tie_powerup/cross_coupled.sp r]
    set deck [read $channel]
    close $channel
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {[regsub {"sky130.lib.spice"} $deck "\"$library\"" deck] != 1} {
        error "cross_coupled.sp names no sky130.lib.spice"
    }
    set channel [open $folder/cross_coupled.sp w]
    puts -nonewline $channel $deck
    close $channel

    lassign [run ngspice -b $folder/cross_coupled.sp] code output
    if {![regexp -line {^hi_end\s*=\s*(\S+)} $output -> hi] ||
            ![regexp -line {^lo_end\s*=\s*(\S+)} $output -> lo]} {
        error "no hi_end or lo_end from ngspice: $output"
    }
    list $code [expr {$hi < 0.18}] [expr {$lo > 1.62}]
} -result {0 1 1}

cleanupTests
