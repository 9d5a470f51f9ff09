source [file join [file dirname [file normalize [info script]]] common.tcl]
source scripts/tie_level.tcl

set tile scsparefab__tile
set cases tests/cases/tile
set built build/tile/$tile.gds
set levels build/tile/levels.txt

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc choose {cell} {
    lassign [least_state [leakage_states [read_liberty $::cases/two_states.lib] $cell]] levels
    return $levels
}

# Tile GDS from a patched copy of the tile
proc patched_tile_gds {name patch} {
    set folder [scratch tile_$name]
    file mkdir $folder/tiles
    file copy tiles/$::tile.mag $folder/tiles/
    lassign [run patch -s -d $folder -p1 -i [file join $::root $patch]] code output
    if {$code != 0} {
        error "patch $patch did not apply: $output"
    }
    set mags [lsort [glob cells/*/*.mag]]
    lassign [run_magic $folder scripts/gds.tcl build/tests/tile/tile_$name {*}$mags \
        build/tests/tile/tile_$name/tiles/$::tile.mag] code output
    if {$code != 0} {
        error "Magic wrote no tile GDS: $output"
    }
    return $folder/$::tile.gds
}

# Tie level chooser
test tile-1.1 {the least state wins whichever comes first} -body {
    list [choose low_first] [choose high_first] [choose low_least]
} -result {{A 0} {A 1} {A 0}}

test tile-1.2 {a state less by one part in 20000 still wins} -body {
    choose close
} -result {A 1}

test tile-1.3 {two equal least states are refused} -body {
    choose equal
} -returnCodes error -result {two least leakage states, "!A" and "A"}

test tile-1.4 {three states of two inputs are refused} -body {
    choose three_of_four
} -returnCodes error -result {3 leakage states for 2 inputs, expected 4}

test tile-1.5 {a state with no value, a garbled when, no states or no cell are refused} -body {
    set text [read_liberty $cases/two_states.lib]
    lmap cell {no_value garbled_when no_states absent} {
        catch {leakage_states $text $cell; least_state [leakage_states $text $cell]} message
        set message
    }
} -result {{no_value: leakage state "!A" has no readable value} {when "!A|B" is not a product of pins} {no_states: no leakage states} {absent: no such cell in the Liberty file}}

test tile-1.6 {a missing Liberty file fails the command} -body {
    run tclsh scripts/tie_level.tcl build/tests/tile/absent.lib scsparefab__inv_2
} -result {1 {tie_level: error: Liberty file build/tests/tile/absent.lib is missing}}

test tile-1.7 {every spare input is tied high, the least ss state in our Liberty} -body {
    lines_with "tie_level:" [read_file $levels]
} -match glob -result {{tie_level: scsparefab__inv_2 A=1 least *} {tie_level: scsparefab__nand2_1 A=1 B=1 least *} {tie_level: scsparefab__aoi21_1 A1=1 A2=1 B1=1 least *}}

# Tile on li1
test tile-2.1 {every spare input pad reaches its tie on li1} -body {
    lassign [run [python] scripts/tile_ties.py $built $tile $levels] code output
    list $code [lindex [split $output \n] end]
} -result {0 {tile_ties: 6 of 6 spare inputs reach their tie level}}

test tile-2.2 {nand2_1's A cut from its tie fails} -body {
    set gds [patched_tile_gds nand_a $cases/nand_a_open.patch]
    lassign [run [python] scripts/tile_ties.py $gds $tile $levels] code output
    list $code [lines_with "tile_ties: FAIL" $output] [lindex [split $output \n] end]
} -result {1 {{tile_ties: FAIL scsparefab__nand2_1 at (8.740, 0.000) A should reach HI and reaches no tie}} {tile_ties: 5 of 6 spare inputs reach their tie level}}

test tile-2.3 {an input asked to sit low and tied high fails} -body {
    lassign [run [python] scripts/tile_ties.py $built $tile $cases/levels_low.txt] code output
    list $code [lines_with "tile_ties: FAIL" $output]
} -result {1 {{tile_ties: FAIL scsparefab__inv_2 at (1.840, 0.000) A should reach LO and reaches HI}}}

test tile-2.4 {a missing GDS, a garbled levels file or an absent cell fail} -body {
    lmap arguments [list \
        [list build/tests/tile/absent.gds $tile $levels] \
        [list $built $tile $cases/levels_garbled.txt] \
        [list $built scsparefab__nokit_tile $levels]] {
        lassign [run [python] scripts/tile_ties.py {*}$arguments] code output
        list $code [string range $output 0 [expr {[string first : $output 11]}]]
    }
} -result {{1 {tile_ties: error:}} {1 {tile_ties: error:}} {1 {tile_ties: error:}}}

test tile-2.5 {inv_2's A on one li1 shape with both HI and LO of its tie fails} -body {
    set gds [patched_tile_gds inv_a_both $cases/inv_a_both.patch]
    lassign [run [python] scripts/tile_ties.py $gds $tile $levels] code output
    list $code [lines_with "tile_ties: FAIL" $output] [lindex [split $output \n] end]
} -result {1 {{tile_ties: FAIL scsparefab__inv_2 at (1.840, 0.000) A should reach HI and reaches HI, LO}} {tile_ties: 5 of 6 spare inputs reach their tie level}}

# Tile views agree
test tile-3.1 {every tie box of the spares file is li1 of the tile} -body {
    set text [read_file tiles/$tile.mag]
    set locali [lindex [regexp -inline {<< locali >>\n(.*?)\n<<} $text] 1]
    set spares [read_file tiles/$tile.spares]
    regsub -all -line {^#.*$} $spares "" spares
    set missing {}
    dict for {gate entry} $spares {
        foreach box [dict get $entry ties] {
            if {[string first "rect $box\n" "$locali\n"] < 0} {
                lappend missing "$gate $box"
            }
        }
    }
    set missing
} -result {}

test tile-3.2 {the CDL ties every spare input to a tie's HI, as the spares file says} -body {
    set cdl [read_file tiles/$tile.cdl]
    set spares [read_file tiles/$tile.spares]
    regsub -all -line {^#.*$} $spares "" spares
    set high {}
    foreach {line net} [regexp -all -inline -line {^X\S+ (\S+) \S+ .* scsparefab__tiehilo_1$} $cdl] {
        lappend high $net
    }
    set wrong {}
    dict for {gate entry} $spares {
        set instance [dict get $entry instance]
        if {![regexp -line "^$instance (.*) [dict get $entry cell]\$" $cdl -> nets]} {
            lappend wrong "$gate: no $instance"
            continue
        }
        set index 0
        foreach {pin net} [dict get $entry inputs] {
            if {[lindex $nets $index] ne $net || [lsearch -exact $high $net] < 0} {
                lappend wrong "$gate $pin"
            }
            incr index
        }
    }
    list [lsort -unique $high] $wrong
} -result {{aoi_a aoi_b1 inv_a nand_ab} {}}

cleanupTests
