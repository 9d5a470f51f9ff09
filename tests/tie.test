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

test tie-5.1 {HI at 10 uA in the drive bench at tt is 10 uA times the pfet's on-resistance} -body {
    verdict hi_drop_10ua_mv
} -result {agrees 1}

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
# some figures scaled
proc drive_figures {name {scales {}}} {
    set values [tie_drive::collect tests/cases/tie_drive/run]
    foreach {key scale} $scales {
        dict set values $key [expr {[dict get $values $key] * $scale}]
    }
    set path [file join [scratch tie_drive_$name] figures.txt]
    set channel [open $path w]
    puts -nonewline $channel [tie_drive::format_figures $values [exec git rev-parse --short HEAD]]
    close $channel
    return $path
}

proc drive_check {committed {runs tests/cases/tie_drive/run}} {
    run tclsh benches/tie_drive.tcl check $committed $runs
}

set drive_key {hi_load_10pct_ua scsparefab__tiehilo_1 tt_025C_1v80}

test tie-7.1 {the kept printouts match the figures made from them} -body {
    drive_check [drive_figures equal]
} -result [list 0 "tie_drive: 40 figures of [file join $root tests/cases/tie_drive/run] within 1 % of [file join $root build/tests/tie/tie_drive_equal/figures.txt]"]

test tie-7.2 {a committed figure 1.1 % above the run fails} -body {
    lassign [drive_check [drive_figures high [list $drive_key 1.011]]] code output
    list $code [llength [lines_with "hi_load_10pct_ua of scsparefab__tiehilo_1 at tt_025C_1v80 is " $output]] \
        [string match "tie_drive: error: 1 of 40 figures more than 1 % off *" $output]
} -result {1 1 1}

test tie-7.3 {a committed figure 1.1 % below the run fails} -body {
    lassign [drive_check [drive_figures low [list $drive_key 0.989]]] code output
    list $code [llength [lines_with "hi_load_10pct_ua of scsparefab__tiehilo_1 at tt_025C_1v80 is " $output]] \
        [string match "tie_drive: error: 1 of 40 figures more than 1 % off *" $output]
} -result {1 1 1}

test tie-7.4 {committed figures 0.9 % above and below the run pass} -body {
    set key {lo_load_10pct_ua scsparefab__tiehilo_1 ss_100C_1v60}
    list [lindex [drive_check [drive_figures near_high [list $drive_key 1.009]]] 0] \
        [lindex [drive_check [drive_figures near_low [list $drive_key 0.991 $key 1.009]]] 0]
} -result {0 0}

test tie-7.5 {a committed figure of 0 takes nothing but 0} -body {
    set key {hi_powerup_vpwr_v sky130_fd_sc_hd__conb_1 tt_025C_1v80}
    set path [drive_figures zero]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list "[join $key] 0 V" "[join $key] 1e-9 V"] $text]
    close $channel
    lassign [drive_check $path] code output
    list $code [llength [lines_with "hi_powerup_vpwr_v of sky130_fd_sc_hd__conb_1 at tt_025C_1v80 is 0, committed 1e-9" $output]]
} -result {1 1}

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
    list $code [string map [list [file join $::root $folder]/ ""] $output]
}

test tie-8.1 {a printout missing a figure fails} -body {
    drive_error missing {", hi_load_10pct_ua=28.478" ""}
} -result {1 {tie_drive: error: sim_tt.txt has no hi_load_10pct_ua of tie_drive}}

test tie-8.2 {a printout line cut short fails} -body {
    drive_error garbled {", lo_mv_10ua=19.779, lo_mv_100ua=262.1, hi_load_10pct_ua=28.478, lo_load_10pct_ua=79.414, hi_powerup_vpwr_v=1.3081, lo_powerup_vpwr_v=1.1485" ", lo_mv_1"}
} -result {1 {tie_drive: error: sim_tt.txt:2: cannot read "lo_mv_1" of tie_drive}}

test tie-8.3 {a figure printed as none or nan fails} -body {
    list [drive_error none {hi_powerup_vpwr_v=1.3081 hi_powerup_vpwr_v=none}] \
        [drive_error nan {lo_mv_100ua=262.1 lo_mv_100ua=nan}]
} -result {{1 {tie_drive: error: sim_tt.txt:2: hi_powerup_vpwr_v of tie_drive is none, not a number}} {1 {tie_drive: error: sim_tt.txt:2: lo_mv_100ua of tie_drive is nan, not a number}}}

test tie-8.4 {a bench that failed fails} -body {
    set channel [open tests/cases/tie_drive/run/sim_tt.txt r]
    set conb [lindex [split [read $channel] \n] 2]
    close $channel
    drive_error failed [list $conb \
        "tie_drive_conb tt_025C_1v80: ngspice: Error: argument out of range for divide; see run.log"]
} -result {1 {tie_drive: error: sim_tt.txt:3: tie_drive_conb failed at tt_025C_1v80: ngspice: Error: argument out of range for divide; see run.log}}

test tie-8.5 {a missing corner fails} -body {
    set folder [scratch tie_drive_no_ss]
    file copy tests/cases/tie_drive/run/sim_tt.txt $folder
    lassign [drive_check [drive_figures equal] $folder] code output
    list $code [string map [list [file join $::root $folder]/ ""] $output]
} -result {1 {tie_drive: error: sim_ss.txt is missing}}

test tie-8.6 {a line the parser does not know and a printout of another corner fail} -body {
    list [drive_error stray {"Not a sign-off." "Warning: no models\nNot a sign-off."}] \
        [drive_error corner {"tie_drive tt_025C_1v80:" "tie_drive ss_100C_1v60:"}]
} -result {{1 {tie_drive: error: sim_tt.txt:4: cannot read this line: Warning: no models}} {1 {tie_drive: error: sim_tt.txt:2: tie_drive ran at ss_100C_1v60, not tt_025C_1v80}}}

test tie-8.7 {a printout without the generator's first line fails} -body {
    drive_error bare {"# Printout kept by" "# Printout made by"}
} -result {1 {tie_drive: error: sim_tt.txt:1: not a printout kept by benches/tie_drive.tcl}}

# A committed figures file with one line edited
proc drive_committed_error {name from to} {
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
    lassign [drive_check $path] code output
    list $code [string map [list [file join $::root [file dirname $path]]/ ""] $output]
}

test tie-9.1 {a committed file missing a figure fails} -body {
    drive_committed_error missing {^lo_mv_10ua sky130_fd_sc_hd__conb_1 ss_100C_1v60 .*\n} ""
} -result {1 {tie_drive: error: figures.txt has no lo_mv_10ua of sky130_fd_sc_hd__conb_1 at ss_100C_1v60}}

test tie-9.2 {a committed file with an extra or repeated figure fails} -body {
    list [drive_committed_error extra {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80 .*)$} "\\1\nhi_v_5ua scsparefab__tiehilo_1 tt_025C_1v80 1.770 V"] \
        [drive_committed_error twice {^(hi_v_1ua scsparefab__tiehilo_1 tt_025C_1v80 .*)$} "\\1\n\\1"]
} -result {{1 {tie_drive: error: figures.txt:5: extra figure hi_v_5ua}} {1 {tie_drive: error: figures.txt:5: hi_v_1ua of scsparefab__tiehilo_1 at tt_025C_1v80 is given twice}}}

test tie-9.3 {a garbled committed file fails} -body {
    list [drive_committed_error title {^# Generated by .*$} "# Figures of the tie cell"] \
        [drive_committed_error commit {^# run: .*$} "# run: make tie-drive"] \
        [drive_committed_error short {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 \S+) V$} "\\1"] \
        [drive_committed_error word {^(hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80) \S+ V$} "\\1 high V"] \
        [drive_committed_error unit {^(lo_mv_1ua scsparefab__tiehilo_1 tt_025C_1v80 \S+) mV$} "\\1 V"]
} -result {{1 {tie_drive: error: figures.txt:1: not the generator's title line}} {1 {tie_drive: error: figures.txt:2: does not name the run and its commit}} {1 {tie_drive: error: figures.txt:8: cannot read this line: hi_v_10ua scsparefab__tiehilo_1 tt_025C_1v80 1.740}} {1 {tie_drive: error: figures.txt:8: high is not a number}} {1 {tie_drive: error: figures.txt:16: lo_mv_1ua is in mV, not V}}}

test tie-9.4 {the committed figures file reads, with every figure} -body {
    dict size [tie_drive::read_figures doc/datasheets/tie_drive.txt]
} -result 40

test tie-9.5 {no form, or a form without its file, fails} -body {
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
