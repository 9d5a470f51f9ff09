# N-well junction figures of the datasheets against the decap4 bench
source [file join [file dirname [file normalize [info script]]] common.tcl]
source scripts/nwell_junction.tcl

set cases tests/cases/nwell
set figures doc/datasheets/nwell_junction.txt
set reference scsparefab__decap_4
set corners [char::corners signoff/scsparefab.limits.toml]
set card [junction::diode_card signoff/scsparefab.toml]
set generator [list tclsh scripts/nwell_junction.tcl]

# Stand-in kit: 1 fA per um2 and per um at 30 C
set stand_in [list --limits $cases/limits.toml --config $cases/signoff.toml \
    --models $cases/kit/sky130.lib.spice --mag $cases/{cell}.mag]

# decap_hand.tcl's procedures in their own interpreter, where exit is an error
interp create hand
hand eval [list set argv0 hand]
interp alias hand exit {} hand_exit
proc hand_exit {{code 0}} {
    error "decap_hand stopped with exit code $code"
}
hand eval [list source tests/decap_hand.tcl]

# A cell's junction current scaled from the bench's by area and perimeter
# The split between the area and the sidewall term is the card's js and
# jsw at the temperature, on the reference cell's n-well.
proc scaled {bench card temperature reference area perimeter} {
    lassign $reference reference_area reference_perimeter
    set bulk [hand eval [list junction_current $card $temperature $reference_area 0]]
    set side [hand eval [list junction_current $card $temperature 0 $reference_perimeter]]
    set total [expr {$bulk + $side}]
    return [expr {$bench * ($bulk / $total * $area / $reference_area
        + $side / $total * $perimeter / $reference_perimeter)}]
}

# Each figure at a corner against the bench's junction scaled to the cell's
# drawn n-well, as "CELL RATIO VERDICT" lines. The file's n-well must be the
# layout's within 1 %, and the ratio within 0.75 to 1.33.
proc bench_check {path corner bench card temperature {mag cells/{cell}/{cell}.mag}
        {reference_cell scsparefab__decap_4}} {
    set reference [junction::well [string map [list {{cell}} $reference_cell] $mag]]
    if {$reference eq ""} {
        error "$reference_cell has no n-well"
    }
    set results {}
    foreach row [lindex [junction::read_figures $path] 1] {
        lassign $row cell area perimeter row_corner current
        if {$row_corner ne $corner} {
            continue
        }
        set well [junction::well [string map [list {{cell}} $cell] $mag]]
        if {$well eq "" || $area eq "none"} {
            lappend results "$cell - [expr {$well eq "" && $area eq "none" ? "none" : "other_well"}]"
            continue
        }
        lassign $well drawn_area drawn_perimeter
        if {abs($area / $drawn_area - 1) > 0.01 || abs($perimeter / $drawn_perimeter - 1) > 0.01} {
            lappend results "$cell - other_well"
            continue
        }
        set ratio [expr {$current / [scaled $bench $card $temperature $reference $drawn_area $drawn_perimeter]}]
        lappend results [format "%s %.3f %s" $cell $ratio \
            [expr {$ratio >= 0.75 && $ratio <= 1.33 ? "within" : "outside"}]]
    }
    if {[llength $results] == 0} {
        error "$path has no figure at $corner"
    }
    return $results
}

proc verdicts {results} {
    lsort -unique [lmap line $results {lindex $line end}]
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Figures of stand-in layouts, and copies with one line replaced
proc stand_in_figures {name args} {
    set folder [scratch nwell_$name]
    lassign [run {*}$::generator write $folder/figures.txt 0000000 {*}$::stand_in \
        --work $folder {*}$args] code output
    if {$code != 0} {
        error "stand-in figures: $output"
    }
    return $folder/figures.txt
}

proc edited {path name pattern replacement} {
    regsub -all -line $pattern [text_of $path] $replacement text
    return [write_text [file join [file dirname $path] $name] $text]
}

# Bench runs at both corners
set bench [dict create]
set sim_codes {}
dict for {corner -} $corners {
    lassign [run signoff sim signoff/scsparefab.toml decap4 --corner $corner -j 2 \
        --out build/tests/nwell/sim_$corner] code output
    lappend sim_codes $code
    if {[regexp -line "^decap4 $corner: .*junction_fa=(\[^,\\s\]+)" $output -> value]} {
        dict set bench $corner $value
    }
}

test nwell-1.1 {the decap4 bench runs at both corners and prints the junction's current} -body {
    list $sim_codes [lmap corner [dict keys $corners] {
        expr {[dict exists $bench $corner] && [char::is_number [dict get $bench $corner]]}
    }]
} -result {{0 0} {1 1}}

test nwell-1.2 {the committed figures hold every listed cell at every corner, in that order} -body {
    set rows [lindex [junction::read_figures $figures] 1]
    set wanted {}
    foreach cell [listed_cells] {
        foreach corner [dict keys $corners] {
            lappend wanted [list $cell $corner]
        }
    }
    expr {[lmap row $rows {list [lindex $row 0] [lindex $row 3]}] eq $wanted}
} -result 1

test nwell-1.3 {at ss every cell's figure is the bench's junction scaled to its n-well, within 0.75 to 1.33} -body {
    set results [bench_check $figures ss_100C_1v60 [dict get $bench ss_100C_1v60] $card \
        [dict get $corners ss_100C_1v60 temp]]
    list [llength $results] [verdicts $results]
} -result [list [llength [listed_cells]] within]

test nwell-1.4 {at tt every cell's figure is the bench's junction scaled to its n-well, within 0.75 to 1.33} -body {
    set results [bench_check $figures tt_025C_1v80 [dict get $bench tt_025C_1v80] $card \
        [dict get $corners tt_025C_1v80 temp]]
    list [llength $results] [verdicts $results]
} -result [list [llength [listed_cells]] within]

# Generator on the stand-in kit
test nwell-2.1 {a 1 x 2 um n-well gives js A + jsw P at 30 C and at 100 C} -body {
    set path [stand_in_figures hand well]
    set results {}
    foreach {corner temperature} {tt_030C_1v80 30 ss_100C_1v60 100} {
        set row [lsearch -inline -index 3 [lindex [junction::read_figures $path] 1] $corner]
        lassign [run tclsh tests/decap_hand.tcl leakage $cases/well.mag $cases/diode.spice \
            $temperature [lindex $row 4]] code output
        regexp {ratio (\S+),} $output -> ratio
        lappend results [lrange $row 1 2] $code $ratio
    }
    set results
} -result {{2.0000 6.000} 0 1.000 {2.0000 6.000} 0 1.000}

test nwell-2.2 {the written file: its heading, one row per cell and corner, and none for a cell without n-well} -body {
    set lines [split [string trimright [text_of [stand_in_figures rows well no_well]] \n] \n]
    lreplace $lines 1 1 [regsub {at commit \S+$} [lindex $lines 1] {at commit C}]
} -result {{# Generated by scripts/nwell_junction.tcl from cells/*.mag and the kit's n-well diode card; do not edit} {# run: tclsh scripts/nwell_junction.tcl write at commit C} {cell area_um2 perimeter_um corner current_fa} {well 2.0000 6.000 tt_030C_1v80 8.000} {well 2.0000 6.000 ss_100C_1v60 40206} {no_well none none tt_030C_1v80 none} {no_well none none ss_100C_1v60 none}}

test nwell-2.3 {overlapping and abutting rectangles count as their union, in either order} -body {
    lmap name {overlap overlap_swapped abut abut_swapped abut_edge well} {
        lmap value [junction::well $cases/$name.mag] {format %.4f $value}
    }
} -result {{0.8750 4.5000} {0.8750 4.5000} {1.0000 5.5000} {1.0000 5.5000} {1.0000 5.0000} {2.0000 6.0000}}

test nwell-2.4 {a missing or garbled layout fails and writes nothing} -body {
    set folder [scratch nwell_layouts]
    set results {}
    foreach name {absent not_magic garbled short_rect inverted no_magscale nokit unended subcell} {
        lassign [run {*}$generator write $folder/figures.txt 0000000 {*}$stand_in --work $folder well $name] \
            code output
        lappend results [list $code [regsub {^nwell_junction: error: (tests/cases/nwell/)?} $output ""] \
            [file exists $folder/figures.txt]]
    }
    join $results \n
} -result {1 {cannot read layout tests/cases/nwell/absent.mag} 0
1 {not_magic.mag: first line is not "magic"} 0
1 {garbled.mag:6: cannot read this n-well line: rect 0 0 2x0 400} 0
1 {short_rect.mag:6: cannot read this n-well line: rect 0 0 200} 0
1 {inverted.mag:6: n-well rectangle without area: rect 200 0 0 400} 0
1 {no_magscale.mag has no magscale line} 0
1 {nokit.mag: tech is "nokit", not sky130A} 0
1 {unended.mag has no << end >> line} 0
1 {subcell.mag:5: the cell has subcells, whose n-well is not read} 0}

test nwell-2.5 {a missing diode card, no include list, or no card with the diode's model fails} -body {
    set folder [scratch nwell_cards]
    set results {}
    foreach name {absent_card no_include other_model absent} {
        lassign [run {*}$generator write $folder/figures.txt 0000000 {*}$stand_in --work $folder \
            --config $cases/$name.toml well] code output
        lappend results [list $code [regsub -all {\s+} $output " "] [file exists $folder/figures.txt]]
    }
    join $results \n
} -result [join [list \
    "1 {nwell_junction: error: cannot read $root/tests/cases/nwell/absent.spice, which tests/cases/nwell/absent_card.toml includes} 0" \
    "1 {nwell_junction: error: tests/cases/nwell/no_include.toml has no include list in a \[spice\] table} 0" \
    "1 {nwell_junction: error: 0 files of the \[spice\] include list of tests/cases/nwell/other_model.toml hold the model sky130_fd_pr__model__parasitic__diode_ps2nw, and one is needed} 0" \
    "1 {nwell_junction: error: cannot read configuration tests/cases/nwell/absent.toml} 0"] \n]

test nwell-2.6 {garbled, missing, doubled, negative, zero or unfinished figures and ngspice errors fail and write nothing} -body {
    set folder [scratch nwell_stub]
    set results {}
    foreach {name code} {good 0 garbled 0 missing 0 twice 0 negative 0 zero 0 unfinished 0 error 0 good 1} {
        lassign [run env PATH=$root/$cases/stub:$::env(PATH) STUB_LOG=$root/$cases/logs/$name.out \
            STUB_CODE=$code {*}$generator write $folder/figures.txt 0000000 {*}$stand_in --work $folder well] \
            exit output
        lappend results [list $name $exit [regsub -all "$folder/|\\s+\\(log: \[^)\]*\\)" $output ""] \
            [file exists $folder/figures.txt]]
        file delete $folder/figures.txt
    }
    join $results \n
} -result {good 0 {nwell_junction: 1 cells at 2 corners written to figures.txt (0 without n-well)} 1
garbled 1 {nwell_junction: error: junction_tt_030C_1v80.log: junction_1 is "8.0x", not a number} 0
missing 1 {nwell_junction: error: junction_tt_030C_1v80.log holds 0 values of junction_1, and one is needed} 0
twice 1 {nwell_junction: error: junction_tt_030C_1v80.log holds 2 values of junction_1, and one is needed} 0
negative 1 {nwell_junction: error: junction_tt_030C_1v80.log: junction_1 is -8.000000e+00 fA, and a reverse-biased junction passes a positive current} 0
zero 1 {nwell_junction: error: junction_tt_030C_1v80.log: junction_1 is 0.000000e+00 fA, and a reverse-biased junction passes a positive current} 0
unfinished 1 {nwell_junction: error: ngspice stopped before the end of junction_tt_030C_1v80.sp} 0
error 1 {nwell_junction: error: ngspice failed on junction_tt_030C_1v80.sp: Error: unknown model type d - ignored} 0
good 1 {nwell_junction: error: ngspice failed on junction_tt_030C_1v80.sp: child process exited abnormally} 0}

test nwell-2.7 {a cell listed twice, a bad commit id or a limits file without corners fails} -body {
    set folder [scratch nwell_arguments]
    list [run {*}$generator write $folder/figures.txt 0000000 {*}$stand_in well well] \
        [run {*}$generator write $folder/figures.txt HEAD {*}$stand_in well] \
        [lindex [run {*}$generator write $folder/figures.txt 0000000 {*}$stand_in \
            --limits $cases/signoff.toml well] 0]
} -result {{1 {nwell_junction: error: a cell is listed twice}} {1 {nwell_junction: error: "HEAD" is not a commit id}} 1}

# Committed against rebuilt figures, within 1 %
test nwell-3.1 {equal figures pass, and the run line may differ} -body {
    set built [stand_in_figures compare well big]
    set committed [edited $built committed.txt {^# run: .*$} "# run: tclsh scripts/nwell_junction.tcl write at commit 1111111"]
    run {*}$generator compare $committed $built
} -result {0 {nwell_junction: 4 rows committed, 4 rebuilt, equal within 1 %}}

test nwell-3.2 {a current just past 1 % either way fails, just inside passes, with either file committed} -body {
    set built [stand_in_figures limits well big]
    set results {}
    foreach value {141.38 141.42 138.62 138.58} {
        set other [edited $built changed.txt {^big 100.0000 40.000 tt_030C_1v80 \S+$} "big 100.0000 40.000 tt_030C_1v80 $value"]
        set base [edited $built base.txt {^big 100.0000 40.000 tt_030C_1v80 \S+$} "big 100.0000 40.000 tt_030C_1v80 140"]
        lappend results [lindex [run {*}$generator compare $base $other] 0] \
            [lindex [run {*}$generator compare $other $base] 0]
    }
    set results
} -result {0 0 1 1 0 0 1 1}

test nwell-3.3 {an area or perimeter 2 % off, a missing or extra row, another order or none for a number fails} -body {
    set built [stand_in_figures rows well big]
    set cases_of {
        area {^well 2.0000 6.000 tt_030C_1v80} {well 2.0400 6.000 tt_030C_1v80}
        perimeter {^well 2.0000 6.000 tt_030C_1v80} {well 2.0000 6.120 tt_030C_1v80}
        missing {^big 100.0000 40.000 ss_100C_1v60 .*\n} {}
        order {^(well .* tt_030C_1v80 .*)\n(well .* ss_100C_1v60 .*)$} "\\2\n\\1"
        none {^well 2.0000 6.000 (\S+) \S+$} {well none none \1 none}
    }
    set results {}
    foreach {name pattern replacement} $cases_of {
        set other [edited $built $name.txt $pattern $replacement]
        lappend results $name [lindex [run {*}$generator compare $other $built] 0] \
            [lindex [run {*}$generator compare $built $other] 0]
    }
    set results
} -result {area 1 1 perimeter 1 1 missing 1 1 order 1 1 none 1 1}

test nwell-3.4 {a missing or garbled figures file fails} -body {
    set built [stand_in_figures garbled well]
    set cases_of {
        generator {^# Generated by scripts/nwell_junction.tcl} {# Generated by hand}
        run {^# run: .*$} {# ran}
        heading {^cell area_um2 .*$} {cell area perimeter corner current}
        short {^well 2.0000 6.000 tt_030C_1v80 \S+$} {well 2.0000 6.000 tt_030C_1v80}
        number {^(well 2.0000 6.000 tt_030C_1v80) \S+$} {\1 8.0x}
        negative {^(well 2.0000 6.000 tt_030C_1v80) \S+$} {\1 -8.002}
        twice {^(well .* ss_100C_1v60 .*)$} "\\1\n\\1"
        shape {^well 2.0000 6.000 ss_100C_1v60} {well 4.0000 6.000 ss_100C_1v60}
        empty {^well .*\n} {}
    }
    set results {}
    foreach {name pattern replacement} $cases_of {
        set other [edited $built $name.txt $pattern $replacement]
        lassign [run {*}$generator compare $other $built] code output
        lappend results $name $code [regsub {^nwell_junction: error: \S+/} $output ""]
    }
    lappend results absent {*}[run {*}$generator compare $cases/absent.txt $built]
    join $results \n
} -result {generator
1
generator.txt: first line does not name its generator
run
1
run.txt: second line does not name the run
heading
1
heading.txt: third line is not "cell area_um2 perimeter_um corner current_fa"
short
1
short.txt:4: cannot read this line: well 2.0000 6.000 tt_030C_1v80
number
1
number.txt:4: cannot read this line: well 2.0000 6.000 tt_030C_1v80 8.0x
negative
1
negative.txt:4: cannot read this line: well 2.0000 6.000 tt_030C_1v80 -8.002
twice
1
twice.txt:6: well at ss_100C_1v60 is given twice
shape
1
shape.txt:5: well has another n-well than on its first line
empty
1
empty.txt holds no figures
absent
1
nwell_junction: error: cannot read n-well junction figures tests/cases/nwell/absent.txt}

test nwell-3.5 {a row deleted from the middle is named first and alone, with no other row out of place} -body {
    set built [stand_in_figures deleted well big]
    set other [edited $built deleted.txt {^well 2.0000 6.000 ss_100C_1v60 .*\n} {}]
    lassign [run {*}$generator compare $other $built] code output
    list $code [regsub -all {\S+/(deleted|figures)\.txt} $output {\1.txt}]
} -result {1 {nwell_junction: error: deleted.txt lacks the row of well at ss_100C_1v60, which the rebuilt figures have
nwell_junction: 3 rows committed, 4 rebuilt, 1 differ}}

# Bench check on the stand-in kit: the reference is the 1 x 2 um n-well,
# whose bench current of 8 fA at 30 C scales to 140 fA for the 10 x 10 um one
test nwell-4.1 {the stand-in figures pass the bench check} -body {
    bench_check [stand_in_figures bench well big] tt_030C_1v80 8 $cases/diode.spice 30 $cases/{cell}.mag well
} -result {{well 1.000 within} {big 1.000 within}}

test nwell-4.2 {a figure just past either limit fails, just inside passes} -body {
    set built [stand_in_figures bench_limits well big]
    lmap value {104.9 105.1 186.1 186.3} {
        set path [edited $built case.txt {^(big 100.0000 40.000 tt_030C_1v80) \S+$} "\\1 $value"]
        lindex [bench_check $path tt_030C_1v80 8 $cases/diode.spice 30 $cases/{cell}.mag well] end end
    }
} -result {outside within within outside}

test nwell-4.3 {a figure of twice the area fails, on the file's area and on the current alone} -body {
    set built [stand_in_figures bench_double well big]
    set doubled [edited $built doubled.txt {^big 100.0000 } "big 200.0000 "]
    set doubled [edited $doubled doubled.txt {^(big .* tt_030C_1v80) \S+$} "\\1 240"]
    set current [edited $built current.txt {^big 100.0000 40.000 tt_030C_1v80 \S+$} \
        "big 100.0000 40.000 tt_030C_1v80 240"]
    list [lindex [bench_check $doubled tt_030C_1v80 8 $cases/diode.spice 30 $cases/{cell}.mag well] end] \
        [lindex [bench_check $current tt_030C_1v80 8 $cases/diode.spice 30 $cases/{cell}.mag well] end]
} -result {{big - other_well} {big 1.714 outside}}

test nwell-4.4 {with the kit's card, the scaled hand current of decap_4's n-well is aoi21_1's hand current at 25 and 100 C} -body {
    lmap temperature {25 100} {
        set decap [hand eval [list junction_current $card $temperature 3.5631 7.65]]
        set aoi [hand eval [list junction_current $card $temperature 6.5163 11.33]]
        format %.4f [expr {[scaled $decap $card $temperature {3.5631 7.65} 6.5163 11.33] / $aoi}]
    }
} -result {1.0000 1.0000}

test nwell-4.5 {a missing figures file, a corner without figures or a missing card fails the bench check} -body {
    set built [stand_in_figures bench_missing well]
    list [catch {bench_check $cases/absent.txt tt_030C_1v80 8 $cases/diode.spice 30 $cases/{cell}.mag well}] \
        [catch {bench_check $built ff_000C_1v95 8 $cases/diode.spice 30 $cases/{cell}.mag well}] \
        [catch {bench_check $built tt_030C_1v80 8 $cases/absent.spice 30 $cases/{cell}.mag well}]
} -result {1 1 1}

# Hand check of the figures on the kit's card, apart from the decap4 bench
# The figure must be js A + jsw P at the corner's temperature on the cell's
# drawn n-well within 1 %, which gmin's 1.8 aA at 1.8 V and tt would break.
proc hand_check {path cell corner card temperature {mag cells/{cell}/{cell}.mag}} {
    set well [junction::well [string map [list {{cell}} $cell] $mag]]
    if {$well eq ""} {
        error "$cell has no n-well"
    }
    set found {}
    foreach row [lindex [junction::read_figures $path] 1] {
        if {[lindex $row 0] eq $cell && [lindex $row 3] eq $corner} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "$path has no figure of $cell at $corner"
    }
    set current [lindex $found 4]
    if {$current eq "none"} {
        error "$path gives $cell no n-well at $corner"
    }
    lassign $well area perimeter
    set ratio [expr {$current / [hand eval [list junction_current $card $temperature $area $perimeter]]}]
    return [format "%s %.3f %s" $cell $ratio [expr {abs($ratio - 1) <= 0.01 ? "within" : "outside"}]]
}

# Fresh figures of inv_2 on the kit, so the committed file is not needed
set fresh [scratch nwell_hand]
lassign [run {*}$generator write $fresh/figures.txt 0000000 --work $fresh scsparefab__inv_2] \
    fresh_code fresh_output
set fresh $fresh/figures.txt
set tt tt_025C_1v80
set ss ss_100C_1v60

test nwell-5.1 {inv_2's figures from a fresh run are the hand js A + jsw P within 1 % at tt and ss} -body {
    list $fresh_code [hand_check $fresh scsparefab__inv_2 $tt $card [dict get $corners $tt temp]] \
        [hand_check $fresh scsparefab__inv_2 $ss $card [dict get $corners $ss temp]]
} -result {0 {scsparefab__inv_2 1.000 within} {scsparefab__inv_2 1.000 within}}

test nwell-5.2 {inv_2's figure with gmin's 1.8 aA added fails at tt} -body {
    set row [lsearch -inline -index 3 [lindex [junction::read_figures $fresh] 1] $tt]
    set path [edited $fresh gmin.txt "^(scsparefab__inv_2 \\S+ \\S+ $tt) \\S+\$" \
        "\\1 [format %.5f [expr {[lindex $row 4] + 0.0018}]]"]
    hand_check $path scsparefab__inv_2 $tt $card [dict get $corners $tt temp]
} -result {scsparefab__inv_2 1.078 outside}

test nwell-5.3 {a figure just past 1 % of the hand value either way fails, just inside passes} -body {
    lassign [junction::well cells/scsparefab__inv_2/scsparefab__inv_2.mag] area perimeter
    set hand_fa [hand eval [list junction_current $card [dict get $corners $tt temp] $area $perimeter]]
    lmap factor {0.9899 0.9901 1.0099 1.0101} {
        set path [edited $fresh limit.txt "^(scsparefab__inv_2 \\S+ \\S+ $tt) \\S+\$" \
            "\\1 [format %.6g [expr {$hand_fa * $factor}]]"]
        lindex [hand_check $path scsparefab__inv_2 $tt $card [dict get $corners $tt temp]] end
    }
} -result {outside within within outside}

test nwell-5.4 {a missing file, or a figure missing, garbled, negative or given as none, fails the hand check} -body {
    set cases_of [list \
        missing "^scsparefab__inv_2 \\S+ \\S+ $tt \\S+\n" {} \
        garbled "^(scsparefab__inv_2 \\S+ \\S+ $tt) \\S+\$" {\1 0.0232x} \
        negative "^(scsparefab__inv_2 \\S+ \\S+ $tt) \\S+\$" {\1 -0.02326} \
        none {^scsparefab__inv_2 \S+ \S+ (\S+) \S+$} {scsparefab__inv_2 none none \1 none}]
    set results {}
    foreach {name pattern replacement} $cases_of {
        set path [edited $fresh $name.txt $pattern $replacement]
        lappend results $name [catch {hand_check $path scsparefab__inv_2 $tt $card \
            [dict get $corners $tt temp]} message] [regsub {^\S+/} $message ""]
    }
    lappend results absent [catch {hand_check $cases/absent.txt scsparefab__inv_2 $tt $card \
        [dict get $corners $tt temp]} message] $message
    join $results \n
} -result {missing
1
missing.txt has no figure of scsparefab__inv_2 at tt_025C_1v80
garbled
1
garbled.txt:4: cannot read this line: scsparefab__inv_2 3.5631 7.650 tt_025C_1v80 0.0232x
negative
1
negative.txt:4: cannot read this line: scsparefab__inv_2 3.5631 7.650 tt_025C_1v80 -0.02326
none
1
none.txt gives scsparefab__inv_2 no n-well at tt_025C_1v80
absent
1
cannot read n-well junction figures tests/cases/nwell/absent.txt}

test nwell-5.5 {the committed figures of inv_2 are the hand js A + jsw P within 1 % at tt and ss} -body {
    lmap corner [list $tt $ss] {
        hand_check $figures scsparefab__inv_2 $corner $card [dict get $corners $corner temp]
    }
} -result {{scsparefab__inv_2 1.000 within} {scsparefab__inv_2 1.000 within}}

interp delete hand
cleanupTests
