source [file join [file dirname [file normalize [info script]]] common.tcl]
source benches/tie_ron.tcl
source benches/tie_drive.tcl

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

# tie_ron reads the drive bench's 2 us figure
test tie-5.1 {HI at 10 uA 2 us after the ramp in the drive bench at tt is 10 uA times the pfet's on-resistance} -body {
    verdict hi_drop_10ua_mv
} -result {agrees 1}

# Figures that ngspice prints as "name = value" for a deck run in a folder
proc deck_figures {folder name deck names} {
    set channel [open $folder/$name.sp w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    try {
        lassign [run ngspice -b $name.sp] code output
    } finally {
        cd $here
    }
    set channel [open $folder/$name.out w]
    puts -nonewline $channel $output
    close $channel
    set figures {}
    foreach figure $names {
        if {$code != 0 || ![regexp -line "^\\s*$figure\\s*=\\s*(\\S+)" $output -> value] || ![finite $value]} {
            error "ngspice gave no $figure on $name.sp (exit $code)"
        }
        lappend figures $value
    }
    return $figures
}

# The same at DC, the gate held at the level that the bench's op gives it
proc dc_drive {} {
    set folder [scratch tie_ron_dc]
    set lines [split [read_text benches/tie_drive.sp] \n]
    set tran [lsearch -regexp $lines {^tran\s}]
    if {$tran < 0 || ![regexp -line {^xb hb } [join $lines \n]]} {
        error "benches/tie_drive.sp has no tran line or no xb with HI on hb"
    }
    set deck [join [list [lindex $lines 0] [header $::netlist] {*}[lrange $lines 1 $tran-1] \
        "let hi_gate_10ua_dc_v = v(xb.hi_gate)" "print hi_gate_10ua_dc_v" .endc .end ""] \n]
    lassign [deck_figures $folder drive $deck {hi_v_10ua_dc hi_gate_10ua_dc_v}] level gate

    set deck [join [list \
        "* $::cell HI on-resistance at 10 uA, gate at its DC level" \
        [header $::netlist] \
        "xdut hi lo 0 0 vpwr vpwr $::cell" \
        "vpwr vpwr 0 $::vdd" \
        "vhi_gate xdut.hi_gate 0 $gate" \
        "ihi hi 0 dc $::drive_load" \
        ".control" \
        "set num_threads=1" \
        "dc ihi 5u 15u 5u" \
        "meas dc hi_light find v(hi) at=5u" \
        "meas dc hi_heavy find v(hi) at=15u" \
        ".endc" \
        ".end" ""] \n]
    lassign [deck_figures $folder sweep $deck {hi_light hi_heavy}] light heavy
    set pfet [expr {($light - $heavy) / 1e-5}]
    set drop [expr {($::vdd - $level) * 1000}]
    set product [expr {$::drive_load * $pfet * 1000}]
    return [list $drop $product $pfet $gate]
}

test tie-5.2 {HI at 10 uA at DC in the drive bench at tt is 10 uA times the pfet's on-resistance} -body {
    lassign [dc_drive] drop product pfet gate
    puts [format "tie-5.2: HI pfet at 10 uA, DC, %.3f kohm with its gate at %.3f V" [expr {$pfet / 1000}] $gate]
    puts [format "tie-5.2: hi_drop_10ua_dc_mv %.3f in the drive bench, %.3f from 10 uA times on-resistance, ratio %.3f" \
        $drop $product [expr {$drop / $product}]]
    list [agrees $drop $product] [expr {abs($gate) < 1e-3}]
} -result {1 1}

# Drive bench with xp replaced by a case's sources and the cell by resistors
proc drive_powerup {case} {
    set folder [scratch tie_drive_[file rootname $case]]
    set channel [open benches/tie_drive.sp r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open tests/cases/tie_drive/$case r]
    set sources [read $channel]
    close $channel
    set at [lsearch -all -regexp $lines {^xp\s}]
    if {[llength $at] != 1} {
        error "benches/tie_drive.sp has no single xp line"
    }
    set deck [join [list [lindex $lines 0] ".param vdd=1.8" \
        ".include \"[file join $::root tests cases tie_drive resistor_tie.spice]\"" \
        {*}[lreplace [lrange $lines 1 end] $at-1 $at-1 $sources]] \n]
    set channel [open $folder/deck.sp w]
    puts -nonewline $channel $deck
    close $channel

    lassign [run ngspice -b $folder/deck.sp] code output
    set figures [list $code]
    foreach side {hi lo} {
        set name ${side}_powerup_vpwr_v
        if {[regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
            lappend figures $value
        } elseif {[regexp -line "^\\s*meas tran $name .*failed!\\s*$" $output]} {
            lappend figures failed
        } else {
            lappend figures none
        }
    }
    return $figures
}

proc near {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) < 1e-3}
}

test tie-6.1 {the power-up figure is the last entry into the band, a deep excursion first} -body {
    lassign [drive_powerup hi_deep_first.sp] code hi lo
    list $code [near $hi 1.2285] [near $lo 1.249322]
} -result {0 1 1}

test tie-6.2 {the power-up figure is the last entry into the band, a shallow excursion first} -body {
    lassign [drive_powerup hi_shallow_first.sp] code hi lo
    list $code [near $hi 1.249322] [near $lo 1.2285]
} -result {0 1 1}

test tie-6.3 {HI never outside reads 0 V, and LO still outside at the end of the ramp fails its measure} -body {
    lassign [drive_powerup hi_inside.sp] code hi lo
    list $code $hi $lo
} -result {0 0.000000e+00 failed}

test tie-6.4 {LO never outside reads 0 V, and HI still outside at the end of the ramp fails its measure} -body {
    lassign [drive_powerup lo_inside.sp] code hi lo
    list $code $hi $lo
} -result {0 failed 0.000000e+00}

# Figures file as make tie-drive writes it from the kept printouts, with
# some readings scaled
proc drive_figures {name {scales {}}} {
    set rows [tie_drive::collect tests/cases/tie_drive/run]
    foreach {key scale} $scales {
        set row [dict get $rows $key]
        dict set rows $key [lreplace $row 0 0 [expr {[lindex $row 0] * $scale}]]
    }
    set path [file join [scratch tie_drive_$name] figures.txt]
    set channel [open $path w]
    puts -nonewline $channel [tie_drive::format_figures $rows [exec git rev-parse --short HEAD]]
    close $channel
    return $path
}

# A check's exit code and output, with the folders of its files left out
proc drive_check {committed {runs tests/cases/tie_drive/run}} {
    lassign [run tclsh benches/tie_drive.tcl check $committed $runs] code output
    set folders [list [file join $::root [file dirname $committed]]/ "" [file join $::root $runs] [file tail $runs]]
    list $code [string map $folders $output]
}

# A figures file made from the kept printouts with one line edited
proc drive_edited {name from to} {
    set path [drive_figures $name]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set edited [regsub -line -- $from $text $to]
    if {$edited eq $text} {
        error "the edit of $name changes nothing"
    }
    set channel [open $path w]
    puts -nonewline $channel $edited
    close $channel
    return $path
}

proc drive_committed_error {name from to} {
    drive_check [drive_edited $name $from $to]
}

# A copy of the kept printouts with the tt printout edited
proc drive_runs {name map} {
    set folder [scratch tie_drive_$name]
    file copy tests/cases/tie_drive/run/sim_ss.txt $folder
    set channel [open tests/cases/tie_drive/run/sim_tt.txt r]
    set text [read $channel]
    close $channel
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "the edit of $name changes nothing"
    }
    set channel [open $folder/sim_tt.txt w]
    puts -nonewline $channel $edited
    close $channel
    return $folder
}

proc drive_error {name map} {
    set folder [drive_runs $name $map]
    lassign [drive_check [drive_figures equal] $folder] code output
    list $code [string map [list tie_drive_$name/ ""] $output]
}

set drive_key {hi_load_10pct_ua scsparefab__tiehilo_1 tt_025C_1v80}
set drive_header "tie_drive: error: figures.txt and run differ beyond one unit in the fourth significant digit:"

test tie-7.1 {the kept printouts match the figures made from them} -body {
    drive_check [drive_figures equal]
} -result {0 {tie_drive: 40 rows of run agree with figures.txt}}

test tie-7.2 {a committed figure 1.1 % above or below the run fails} -body {
    list [drive_check [drive_figures high [list $drive_key 1.011]]] \
        [drive_check [drive_figures low [list $drive_key 0.989]]]
} -result [list \
    [list 1 "$drive_header\nhi_load_10pct_ua of scsparefab__tiehilo_1 at tt_025C_1v80: value is 28.48, committed 28.79"] \
    [list 1 "$drive_header\nhi_load_10pct_ua of scsparefab__tiehilo_1 at tt_025C_1v80: value is 28.48, committed 28.16"]]

# A hand edit of 0.5 %, which the check's former 1 % tolerance let through
test tie-7.3 {HI at 1 uA edited from 1.794 to 1.803 V fails} -body {
    drive_committed_error half {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80) 1\.794 } {\1 1.803 }
} -result [list 1 "$drive_header\nhi_v_1ua of scsparefab__tiehilo_1 at tt_025C_1v80: value is 1.794, committed 1.803"]

test tie-7.4 {one unit in the fourth significant digit passes either way, two fail} -body {
    set results {}
    foreach {name from to} {
        up {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80) 1\.794 } {\1 1.795 }
        down {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80) 1\.794 } {\1 1.793 }
        two_up {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80) 1\.794 } {\1 1.796 }
        two_down {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80) 1\.794 } {\1 1.792 }
        dc_up {^(lo_mv_1ua scsparefab__tiehilo_1 tt_025C_1v80 1\.942) 1\.496 } {\1 1.497 }
        dc_two_up {^(lo_mv_1ua scsparefab__tiehilo_1 tt_025C_1v80 1\.942) 1\.496 } {\1 1.498 }
        settle_down {^(lo_mv_1ua scsparefab__tiehilo_1 ss_100C_1v60 .* mV) 199\.5 us$} {\1 199.4 us}
        settle_two_down {^(lo_mv_1ua scsparefab__tiehilo_1 ss_100C_1v60 .* mV) 199\.5 us$} {\1 199.3 us}
    } {
        lappend results $name [lindex [drive_committed_error $name $from $to] 0]
    }
    set results
} -result {up 0 down 0 two_up 1 two_down 1 dc_up 0 dc_two_up 1 settle_down 0 settle_two_down 1}

test tie-7.5 {the unit follows the committed figure's own digits} -body {
    list [tie_drive::agrees 24040 24035] [tie_drive::agrees 24040 24049.9] [tie_drive::agrees 24040 24055] \
        [tie_drive::agrees 0.05101 0.051011] [tie_drive::agrees 0.05101 0.05103] \
        [tie_drive::agrees 1204 1203.6] [tie_drive::agrees 9.999 10.004] [tie_drive::agrees 10.00 9.985]
} -result {1 1 0 1 0 1 1 0}

test tie-7.6 {conb_1's 10 % load, written as 24040 from 24035, passes} -body {
    set path [drive_figures conb]
    list [lines_with "hi_load_10pct_ua sky130_fd_sc_hd__conb_1 ss_100C_1v60 " [read_text $path]] \
        [lindex [drive_check $path] 0]
} -result {{{hi_load_10pct_ua sky130_fd_sc_hd__conb_1 ss_100C_1v60 24040 24040 uA -}} 0}

test tie-7.7 {a committed 0 takes nothing but 0, and a fresh 1e-6 against it fails} -body {
    set committed [drive_edited zero {^(hi_powerup_vpwr_v sky130_fd_sc_hd__conb_1 tt_025C_1v80) 0 } {\1 1e-9 }]
    set folder [drive_runs zero_run [list "hi_powerup_vpwr_v=0, lo" "hi_powerup_vpwr_v=1e-06, lo"]]
    list [drive_check $committed] [drive_check [drive_figures zero_equal] $folder] \
        [tie_drive::agrees 0 0] [tie_drive::agrees 0 1e-6] [tie_drive::agrees 0 -1e-6]
} -result [list \
    [list 1 "$drive_header\nhi_powerup_vpwr_v of sky130_fd_sc_hd__conb_1 at tt_025C_1v80: value is 0, committed 1e-9"] \
    [list 1 "tie_drive: error: figures.txt and tie_drive_zero_run differ beyond one unit in the fourth significant digit:\nhi_powerup_vpwr_v of sky130_fd_sc_hd__conb_1 at tt_025C_1v80: value is 0.000001000, committed 0"] \
    1 0 0]

test tie-7.8 {"not settled" against a settle time fails, both ways} -body {
    list [drive_committed_error time {^(lo_mv_1ua scsparefab__tiehilo_1 tt_025C_1v80 .* mV) not settled in 10 ms$} {\1 9999 us}] \
        [drive_committed_error word {^(lo_mv_1ua scsparefab__tiehilo_1 ss_100C_1v60 .* mV) 199\.5 us$} {\1 not settled in 10 ms}] \
        [drive_committed_error length {^(lo_mv_1ua scsparefab__tiehilo_1 tt_025C_1v80 .* mV) not settled in 10 ms$} {\1 not settled in 20 ms}]
} -result [list \
    [list 1 "$drive_header\nlo_mv_1ua of scsparefab__tiehilo_1 at tt_025C_1v80: settle is not settled in 10 ms, committed 9999 us"] \
    [list 1 "$drive_header\nlo_mv_1ua of scsparefab__tiehilo_1 at ss_100C_1v60: settle is 199.5 us, committed not settled in 10 ms"] \
    [list 1 "$drive_header\nlo_mv_1ua of scsparefab__tiehilo_1 at tt_025C_1v80: settle is not settled in 10 ms, committed not settled in 20 ms"]]

test tie-7.9 {a settle time where the run gives none, or none where it gives one, fails} -body {
    list [drive_committed_error extra {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80 .* V) -$} {\1 0.9917 us}] \
        [drive_committed_error none {^(hi_v_10ua scsparefab__tiehilo_1 ss_100C_1v60 .* V) 6\.522 us$} {\1 -}]
} -result [list \
    [list 1 "$drive_header\nhi_v_1ua of scsparefab__tiehilo_1 at tt_025C_1v80: settle is -, committed 0.9917 us"] \
    [list 1 "$drive_header\nhi_v_10ua of scsparefab__tiehilo_1 at ss_100C_1v60: settle is 6.522 us, committed -"]]

# tiehilo_1's HI at 1 uA at tt with its 2 us reading moved about its DC
# level of 1.7957 V, 1 % below being 1.77774 V
test tie-7.10 {a reading just within 1 % of its DC level gets no settle time, one just past gets its own} -body {
    set results {}
    foreach {name reading} {within 1.7778 past 1.7776} {
        set rows [tie_drive::collect [drive_runs apart_$name [list hi_v_1ua=1.7943 hi_v_1ua=$reading]]]
        lappend results [dict get $rows {hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80}]
    }
    set results
} -result {{1.7778 1.7957 -} {1.7776 1.7957 0.99173}}

test tie-8.1 {a printout missing a figure fails} -body {
    list [drive_error missing {", hi_load_10pct_ua=28.478" ""}] \
        [drive_error missing_dc {"hi_v_100ua_dc=1.0308, lo_mv_1ua_dc=1.496, lo_mv_10ua_dc=15.101, lo_mv_100ua_dc=168.71, hi_load_10pct_ua_dc=37.177, lo_load_10pct_ua_dc=105.78, hi_v_1ua=" "hi_v_100ua_dc=1.0308, lo_mv_1ua_dc=1.496, lo_mv_10ua_dc=15.101, lo_mv_100ua_dc=168.71, lo_load_10pct_ua_dc=105.78, hi_v_1ua="}] \
        [drive_error missing_settle {", lo_mv_10ua_settle_us=10000, lo_mv_10ua_settled=0" ", lo_mv_10ua_settle_us=10000"}] \
        [drive_error missing_run {"settle_run_ms=10, hi_v_1ua_settle_us=0.99173" "hi_v_1ua_settle_us=0.99173"}]
} -result {{1 {tie_drive: error: sim_tt.txt has no hi_load_10pct_ua of tie_drive}} {1 {tie_drive: error: sim_tt.txt has no hi_load_10pct_ua_dc of tie_drive}} {1 {tie_drive: error: sim_tt.txt has no lo_mv_10ua_settled of tie_drive_settle}} {1 {tie_drive: error: sim_tt.txt has no settle_run_ms of tie_drive_settle}}}

test tie-8.2 {a printout line cut short fails} -body {
    drive_error garbled {", lo_mv_10ua=19.779, lo_mv_100ua=262.1, hi_load_10pct_ua=28.478, lo_load_10pct_ua=79.414, hi_powerup_vpwr_v=1.3081, lo_powerup_vpwr_v=1.1485" ", lo_mv_1"}
} -result {1 {tie_drive: error: sim_tt.txt:2: cannot read "lo_mv_1" of tie_drive}}

test tie-8.3 {a figure printed as none or nan fails} -body {
    list [drive_error none {hi_powerup_vpwr_v=1.3081 hi_powerup_vpwr_v=none}] \
        [drive_error nan {lo_mv_100ua=262.1 lo_mv_100ua=nan}] \
        [drive_error settle_none {hi_load_10pct_ua_settle_us=971.26 hi_load_10pct_ua_settle_us=none}]
} -result {{1 {tie_drive: error: sim_tt.txt:2: hi_powerup_vpwr_v of tie_drive is none, not a number}} {1 {tie_drive: error: sim_tt.txt:2: lo_mv_100ua of tie_drive is nan, not a number}} {1 {tie_drive: error: sim_tt.txt:4: hi_load_10pct_ua_settle_us of tie_drive_settle is none, not a number}}}

test tie-8.4 {a bench that failed fails} -body {
    set channel [open tests/cases/tie_drive/run/sim_tt.txt r]
    set lines [split [read $channel] \n]
    close $channel
    list [drive_error failed [list [lindex $lines 2] \
            "tie_drive_conb tt_025C_1v80: ngspice: Error: argument out of range for divide; see run.log"]] \
        [drive_error settle_failed [list [lindex $lines 3] \
            "tie_drive_settle tt_025C_1v80: ngspice: Error: a DC 10 % load is outside 1 uA to 100 mA; see run.log"]]
} -result {{1 {tie_drive: error: sim_tt.txt:3: tie_drive_conb failed at tt_025C_1v80: ngspice: Error: argument out of range for divide; see run.log}} {1 {tie_drive: error: sim_tt.txt:4: tie_drive_settle failed at tt_025C_1v80: ngspice: Error: a DC 10 % load is outside 1 uA to 100 mA; see run.log}}}

test tie-8.5 {a missing corner or a missing settle bench fails} -body {
    set folder [scratch tie_drive_no_ss]
    file copy tests/cases/tie_drive/run/sim_tt.txt $folder
    lassign [drive_check [drive_figures equal] $folder] code output
    set channel [open tests/cases/tie_drive/run/sim_tt.txt r]
    set settle [lindex [split [read $channel] \n] 4]
    close $channel
    list $code [string map [list tie_drive_no_ss/ ""] $output] [drive_error no_settle [list $settle\n ""]]
} -result {1 {tie_drive: error: sim_ss.txt is missing} {1 {tie_drive: error: sim_tt.txt has no figures of tie_drive_settle_conb}}}

test tie-8.6 {a line the parser does not know and a printout of another corner fail} -body {
    list [drive_error stray {"Not a sign-off." "Warning: no models\nNot a sign-off."}] \
        [drive_error corner {"tie_drive tt_025C_1v80:" "tie_drive ss_100C_1v60:"}]
} -result {{1 {tie_drive: error: sim_tt.txt:6: cannot read this line: Warning: no models}} {1 {tie_drive: error: sim_tt.txt:2: tie_drive ran at ss_100C_1v60, not tt_025C_1v80}}}

test tie-8.7 {a printout without the generator's first line fails} -body {
    drive_error bare {"# Printout kept by" "# Printout made by"}
} -result {1 {tie_drive: error: sim_tt.txt:1: not a printout kept by benches/tie_drive.tcl}}

test tie-8.8 {a settled flag other than 0 or 1, or DC levels that differ between the two benches, fail} -body {
    list [drive_error flag {hi_v_100ua_settled=0 hi_v_100ua_settled=0.5}] \
        [drive_error apart {"settle tt_025C_1v80: hi_v_1ua_dc=1.7957" "settle tt_025C_1v80: hi_v_1ua_dc=1.7976"}] \
        [drive_error close {"settle tt_025C_1v80: hi_v_1ua_dc=1.7957" "settle tt_025C_1v80: hi_v_1ua_dc=1.7974"}]
} -result {{1 {tie_drive: error: sim_tt.txt:4: hi_v_100ua_settled of tie_drive_settle is 0.5, neither 0 nor 1}} {1 {tie_drive: error: sim_tt.txt: hi_v_1ua_dc of tie_drive_settle is 1.7976, but tie_drive gives 1.7957}} {0 {tie_drive: 40 rows of tie_drive_close agree with figures.txt}}}

test tie-9.1 {a committed file missing a figure fails} -body {
    drive_committed_error missing {^lo_mv_10ua sky130_fd_sc_hd__conb_1 ss_100C_1v60 .*\n} ""
} -result {1 {tie_drive: error: figures.txt has no lo_mv_10ua of sky130_fd_sc_hd__conb_1 at ss_100C_1v60}}

test tie-9.2 {a committed file with an extra or repeated figure fails} -body {
    list [drive_committed_error extra {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80 .*)$} "\\1\nhi_v_5ua scsparefab__tiehilo_1 tt_025C_1v80 1.770 1.771 V -"] \
        [drive_committed_error twice {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80 .*)$} "\\1\n\\1"]
} -result {{1 {tie_drive: error: figures.txt:5: extra figure hi_v_5ua}} {1 {tie_drive: error: figures.txt:5: hi_v_1ua of scsparefab__tiehilo_1 at tt_025C_1v80 is given twice}}}

test tie-9.3 {a garbled committed file fails} -body {
    list [drive_committed_error title {^# Generated by .*$} "# Figures of the tie cell"] \
        [drive_committed_error commit {^# run: .*$} "# run: make tie-drive"] \
        [drive_committed_error short {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 \S+ \S+) V -$} "\\1"] \
        [drive_committed_error word {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80) \S+ } "\\1 high "] \
        [drive_committed_error unit {^(lo_mv_1ua scsparefab__tiehilo_1 tt_025C_1v80 \S+ \S+) mV } "\\1 V "]
} -result {{1 {tie_drive: error: figures.txt:1: not the generator's title line}} {1 {tie_drive: error: figures.txt:2: does not name the run and its commit}} {1 {tie_drive: error: figures.txt:8: cannot read this line: hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 1.740 1.756}} {1 {tie_drive: error: figures.txt:8: high is not a number}} {1 {tie_drive: error: figures.txt:16: lo_mv_1ua is in mV, not V}}}

test tie-9.4 {a missing or garbled DC or settle column fails} -body {
    set results {}
    foreach {name from to} {
        heading {^figure cell corner value dc unit settle$} {figure cell corner value unit}
        five {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 \S+) \S+ (V) -$} {\1 \2}
        no_settle {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 \S+ \S+ V) -$} {\1}
        dc_word {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 \S+) \S+ } {\1 high }
        dc_none {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 \S+) \S+ } {\1 - }
        settle_word {^(hi_v_10ua scsparefab__tiehilo_1 ss_100C_1v60 .* V) 6\.522 us$} {\1 soon}
        settle_unit {^(hi_v_10ua scsparefab__tiehilo_1 ss_100C_1v60 .* V) 6\.522 us$} {\1 6.522 ms}
        settle_bare {^(hi_v_10ua scsparefab__tiehilo_1 ss_100C_1v60 .* V) 6\.522 us$} {\1 6.522}
        settle_negative {^(hi_v_10ua scsparefab__tiehilo_1 ss_100C_1v60 .* V) 6\.522 us$} {\1 -6.522 us}
        not_settled {^(lo_mv_1ua scsparefab__tiehilo_1 tt_025C_1v80 .* mV) not settled in 10 ms$} {\1 not settled}
        powerup_dc {^(hi_powerup_vpwr_v scsparefab__tiehilo_1 tt_025C_1v80 \S+) - } {\1 1.308 }
        powerup_settle {^(hi_powerup_vpwr_v scsparefab__tiehilo_1 tt_025C_1v80 \S+ - V) -$} {\1 1 us}
    } {
        lappend results $name {*}[drive_committed_error $name $from $to]
    }
    join $results \n
} -result {heading
1
tie_drive: error: figures.txt:3: not "figure cell corner value dc unit settle"
five
1
tie_drive: error: figures.txt:8: cannot read this line: hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 1.740 V
no_settle
1
tie_drive: error: figures.txt:8: cannot read this line: hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 1.740 1.756 V
dc_word
1
tie_drive: error: figures.txt:8: DC level high is not a number
dc_none
1
tie_drive: error: figures.txt:8: DC level - is not a number
settle_word
1
tie_drive: error: figures.txt:10: settle time "soon" is neither -, a time in us nor "not settled in N ms"
settle_unit
1
tie_drive: error: figures.txt:10: settle time "6.522 ms" is neither -, a time in us nor "not settled in N ms"
settle_bare
1
tie_drive: error: figures.txt:10: settle time "6.522" is neither -, a time in us nor "not settled in N ms"
settle_negative
1
tie_drive: error: figures.txt:10: settle time "-6.522 us" is neither -, a time in us nor "not settled in N ms"
not_settled
1
tie_drive: error: figures.txt:16: settle time "not settled" is neither -, a time in us nor "not settled in N ms"
powerup_dc
1
tie_drive: error: figures.txt:36: hi_powerup_vpwr_v has no DC level or settle time, so both are -
powerup_settle
1
tie_drive: error: figures.txt:36: hi_powerup_vpwr_v has no DC level or settle time, so both are -}

test tie-9.5 {the committed figures file reads, with every row} -body {
    dict size [tie_drive::read_figures doc/datasheets/tie_drive.txt]
} -result 40

# The committed file comes from runs like the kept printouts, so a change to
# either shows here
test tie-9.6 {the committed figures file agrees with the kept printouts} -body {
    lindex [run tclsh benches/tie_drive.tcl check doc/datasheets/tie_drive.txt tests/cases/tie_drive/run] 0
} -result 0

test tie-9.7 {no form, or a form without its file, fails} -body {
    list [run tclsh benches/tie_drive.tcl] [run tclsh benches/tie_drive.tcl check]
} -result {{1 {tie_drive: error: usage: tclsh benches/tie_drive.tcl write OUTPUT | check COMMITTED [RUNS]}} {1 {tie_drive: error: usage: tclsh benches/tie_drive.tcl write OUTPUT | check COMMITTED [RUNS]}}}

# max_capacitance of HI and LO: the largest load with which each output is
# within 10 % of its level before the 1 us ramp passes 1.6 V at tt
set cload_run [run signoff sim signoff/scsparefab.toml tie_drive --corner tt_025C_1v80 -j 2 \
    --at cload=0.8p,0.85p,3.5p,3.7p --out build/tests/tie/tie_cload]

proc cload_powerup {output cload} {
    lassign $::cload_run code text
    if {$code != 0} {
        return "signoff sim failed: $text"
    }
    set pattern "^tie_drive tt_025C_1v80 cload=$cload: .*\\m${output}_powerup_vpwr_v=(\\S+?)(,|$)"
    if {![regexp -line $pattern $text -> value]} {
        return "no ${output}_powerup_vpwr_v at cload=$cload"
    }
    return $value
}

proc below {value limit} {
    if {![string is double -strict $value]} {
        return $value
    }
    expr {$value <= $limit}
}

test tie-10.1 {HI with 0.8 pF comes within 10 % before VPWR passes 1.6 V, and with 0.85 pF after} -body {
    list [below [cload_powerup hi 0.8p] 1.6] [below [cload_powerup hi 0.85p] 1.6]
} -result {1 0}

test tie-10.2 {LO with 3.5 pF comes within 10 % before VPWR passes 1.6 V, and with 3.7 pF after} -body {
    list [below [cload_powerup lo 3.5p] 1.6] [below [cload_powerup lo 3.7p] 1.6]
} -result {1 0}

test tie-10.3 {both Liberty files give HI 0.8 pF and LO 3.5 pF as max_capacitance} -body {
    source char/common.tcl
    set found {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        set library [char::read_liberty build/lib/scsparefab__$corner.lib]
        set cell [char::liberty_cell [lindex $library 2] scsparefab__tiehilo_1]
        foreach {arguments pin} [char::liberty_groups $cell pin] {
            lappend found $corner [lindex $arguments 0] [char::liberty_attribute $pin max_capacitance]
        }
    }
    set found
} -result {tt_025C_1v80 HI 0.8 tt_025C_1v80 LO 3.5 ss_100C_1v60 HI 0.8 ss_100C_1v60 LO 3.5}

cleanupTests
