# Logical effort g and parasitic delay p fitted to delay against fanout
# tclsh effort/fit.tcl --help

source [file join [file dirname [file dirname [file normalize [info script]]]] char common.tcl]
source [file join $char::root effort effort.tcl]

namespace eval fit {
    variable script [file normalize [info script]]
    variable corner tt_025C_1v80
    variable fanouts {1 2 3 4 5 6}

    # Worst point off its fitted line, as a fraction of the line's delay
    # there, and the change of a figure that the check allows
    variable worst_limit 0.03
    variable check_limit 0.03

    # Bench timing in s: the ramp into the shaping stage and its two edges.
    # At fanout 6 nand2_1's B output was still 1.9 % short of VPWR 0.85 ns
    # after its edge, so the edges are 1.5 ns apart.
    variable ramp 100e-12
    variable first_edge 0.1e-9
    variable second_edge 1.6e-9
    variable stop 3.1e-9

    # The copy that gives the input capacitance drives nothing, so its run is shorter
    variable probe_edge 0.6e-9
    variable probe_stop 1.1e-9

    variable libraries {
        ours {prefix scsparefab__ option --netlists writer "make extract"}
        kit {prefix sky130_fd_sc_hd__ option --kit writer "tclsh effort/fit.tcl kit FOLDER"}
    }

    # One row per fitted input: our cell, the kit's cell, the input, the
    # levels of the other inputs, the effort calculator's gate and the
    # textbook g. The first row is each library's reference, whose g is 1.
    variable rows {
        {inv_2   inv_2   A  {}          inv_2      1}
        {nand2_1 nand2_1 A  {B 1}       nand2_1    4/3}
        {nand2_1 nand2_1 B  {A 1}       nand2_1    4/3}
        {nor2_1  nor2_1  A  {B 0}       nor2_1     5/3}
        {nor2_1  nor2_1  B  {A 0}       nor2_1     5/3}
        {aoi21_1 a21oi_1 A1 {A2 1 B1 0} aoi21_1:A1 -}
        {aoi21_1 a21oi_1 A2 {A1 1 B1 0} aoi21_1:A2 -}
        {aoi21_1 a21oi_1 B1 {A1 1 A2 0} aoi21_1:B1 -}
    }

    # Figures that the check compares with the committed table
    variable compared {g p hand_g kit_g kit_p}
}

proc fit::usage {} {
    return {usage: tclsh effort/fit.tcl fit [OPTIONS] [ROW ...]
       tclsh effort/fit.tcl table FILE --commit COMMIT [OPTIONS]
       tclsh effort/fit.tcl check FILE [OPTIONS]
       tclsh effort/fit.tcl kit FOLDER

fit prints the table for the rows named, each as our cell (nand2_1) or our
cell and input (aoi21_1:B1), or for every row. inv_2 is always fitted, as
the reference of its library. table writes every row of both libraries to
FILE, and check fits them again and compares them with FILE. kit extracts
the kit's cells into FOLDER with signoff extract.

  --jobs N           ngspice processes at a time (default: nproc)
  --out FOLDER       decks, logs and the table of the run (default build/effort/fit)
  --netlists FOLDER  our extracted netlists (default build/extracted)
  --kit FOLDER       the kit's extracted netlists (default build/effort/kit)
  --library L        ours, kit or both (default both), for fit only
  --commit C         the commit of the run, for table only}
}

proc fit::number {value} {
    return [format %.6g $value]
}

proc fit::row_name {row} {
    return "[lindex $row 0]:[lindex $row 2]"
}

proc fit::cell_name {library row} {
    variable libraries
    set index [expr {$library eq "ours" ? 0 : 1}]
    return "[dict get $libraries $library prefix][lindex $row $index]"
}

proc fit::reference {} {
    variable rows
    return [lindex $rows 0]
}

# Rows named on the command line, in the table's order, after the reference
proc fit::select {words} {
    variable rows
    if {[llength $words] == 0} {
        return $rows
    }
    set wanted [dict create]
    foreach word $words {
        set found 0
        foreach row $rows {
            if {$word eq [lindex $row 0] || $word eq [fit::row_name $row]} {
                dict set wanted [fit::row_name $row] 1
                set found 1
            }
        }
        if {!$found} {
            error "no row $word; the rows are [join [lmap row $rows {fit::row_name $row}] {, }]"
        }
    }
    set selected [list [fit::reference]]
    foreach row [lrange $rows 1 end] {
        if {[dict exists $wanted [fit::row_name $row]]} {
            lappend selected $row
        }
    }
    return $selected
}

# Ports of the cell's subcircuit in an extracted netlist
proc fit::ports {path cell} {
    if {![file isfile $path]} {
        error "no netlist $path for $cell"
    }
    set ports ""
    foreach line [split [char::read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {$ports ne ""} {
                error "$path holds $cell twice"
            }
            set ports [lrange $words 2 end]
        }
    }
    if {$ports eq ""} {
        error "$path has no subcircuit $cell"
    }
    return $ports
}

# Instance line of the cell with its pins on nets
proc fit::instance {name cell ports input in out side} {
    set nets {}
    foreach port $ports {
        if {$port eq $input} {
            lappend nets $in
        } elseif {$port eq "Y"} {
            lappend nets $out
        } elseif {$port in {VGND VNB}} {
            lappend nets 0
        } elseif {$port in {VPWR VPB}} {
            lappend nets vdd
        } elseif {[dict exists $side $port]} {
            lappend nets [expr {[dict get $side $port] ? "vdd" : "0"}]
        } else {
            error "$cell has port $port, which the row of input $input does not set"
        }
    }
    return "x$name [join $nets] $cell"
}

# One deck for every input of the cell in the rows and every fanout
# Each bench is a stage of a chain at fanout h. The ramp drives a shaping
# stage, a copy of the cell at the same input, which drives the cell under
# test and h - 1 other copies. The cell under test drives h copies of its
# own input. Each of those copies and of the shaping stage's other copies
# is loaded by a capacitor of h times the input's capacitance, so that it
# switches as it would at fanout h without h more gates of its own. A first run measures that
# capacitance on a copy of its own, while the ramp stays low.
proc fit::deck {cell corner netlist ports rows} {
    variable fanouts
    variable ramp
    variable first_edge
    variable second_edge
    variable stop
    variable probe_edge
    variable probe_stop
    set vdd [dict get $corner vdd]
    set number fit::number
    set edges {}
    foreach second [list $second_edge $probe_edge] {
        lappend edges [list 0 0 [$number $first_edge] 0 [$number [expr {$first_edge + $ramp}]] [$number $vdd] \
            [$number $second] [$number $vdd] [$number [expr {$second + $ramp}]] 0]
    }
    lassign $edges edges probe
    set flat {0 0 1e-09 0}

    set lines {}
    lappend lines "* $cell: delay against fanout at [dict get $corner process], written by effort/fit.tcl"
    lappend lines ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" [dict get $corner process]"
    lappend lines ".include \"$netlist\""
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option gmin=1e-15"
    lappend lines ""
    lappend lines "vsupply vdd 0 [$number $vdd]"
    lappend lines "vramp ramp 0 pwl([join $flat])"

    set loads {}
    foreach row $rows {
        lassign $row -> -> input side
        set name [string tolower $input]
        lappend lines "* $input: input capacitance"
        lappend lines "vprobe_$name probe_$name 0 pwl([join $probe])"
        lappend lines [fit::instance probe_${name}_out $cell $ports $input probe_$name probe_${name}_out $side]
        foreach h $fanouts {
            set bench ${name}_h$h
            lappend lines "* $input at fanout $h"
            lappend lines [fit::instance ${bench}_in $cell $ports $input ramp ${bench}_in $side]
            lappend lines [fit::instance ${bench}_out $cell $ports $input ${bench}_in ${bench}_out $side]
            set copies {}
            for {set copy 1} {$copy <= $h} {incr copy} {
                lappend copies ${bench}_out ${bench}_load$copy
            }
            for {set copy 1} {$copy < $h} {incr copy} {
                lappend copies ${bench}_in ${bench}_other$copy
            }
            foreach {in out} $copies {
                lappend lines [fit::instance $out $cell $ports $input $in $out $side]
                lappend lines "c$out $out 0 1e-15"
                lappend loads $name $h c$out
            }
        }
    }
    lappend lines ""

    # A failed meas leaves its vector at the mark, and the run stops there.
    # Vectors take no node's name, as a node's voltage would shadow them.
    set half [$number [expr {$vdd * $grid::delay_threshold / 100.0}]]
    set lower [$number [expr {$vdd * $grid::slew_lower / 100.0}]]
    set upper [$number [expr {$vdd * $grid::slew_upper / 100.0}]]
    set middle [$number [expr {($first_edge + $probe_edge) / 2.0}]]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set numdgt=10"
    lappend lines "option reltol=1e-4"
    lappend lines "let swing = [$number $vdd]"

    # Input capacitance from the charge of both edges
    lappend lines "tran 2p [$number $probe_stop] 0 10p"
    foreach row $rows {
        set input [lindex $row 2]
        set name [string tolower $input]
        lappend lines "let charge_rise = 1e99"
        lappend lines "let charge_fall = 1e99"
        lappend lines "meas tran charge_rise INTEG i(vprobe_$name) FROM=0 TO=$middle"
        lappend lines "meas tran charge_fall INTEG i(vprobe_$name) FROM=$middle TO=[$number $probe_stop]"
        lappend lines "if (charge_rise gt 1e98) + (charge_fall gt 1e98) > 0"
        lappend lines "  echo \"measurement failed in case $input capacitance\""
        lappend lines "  quit 1"
        lappend lines "end"
        lappend lines "let capacitance_$name = (charge_fall - charge_rise) / (2 * swing)"
        lappend lines "echo \"capacitance $input \$&capacitance_$name\""
    }
    foreach {name h capacitor} $loads {
        lappend lines "let load = $h * capacitance_$name"
        lappend lines "alter $capacitor = load"
    }
    foreach row $rows {
        lappend lines "alter @vprobe_[string tolower [lindex $row 2]]\[pwl\] = \[ $flat \]"
    }
    lappend lines "alter @vramp\[pwl\] = \[ [join $edges] \]"
    lappend lines "destroy all"

    # Delays, and the edges at the input of the cell under test
    set names {rise fall in_fall in_rise high low}
    lappend lines "tran 2p [$number $stop] 0 10p"
    foreach row $rows {
        set input [lindex $row 2]
        foreach h $fanouts {
            set bench [string tolower $input]_h$h
            set in v(${bench}_in)
            set out v(${bench}_out)
            foreach name $names {
                lappend lines "let $name = 1e99"
            }
            lappend lines "meas tran rise TRIG $in VAL=$half FALL=1 TARG $out VAL=$half RISE=1"
            lappend lines "meas tran fall TRIG $in VAL=$half RISE=1 TARG $out VAL=$half FALL=1"
            lappend lines "meas tran in_fall TRIG $in VAL=$upper FALL=1 TARG $in VAL=$lower FALL=1"
            lappend lines "meas tran in_rise TRIG $in VAL=$lower RISE=1 TARG $in VAL=$upper RISE=1"
            lappend lines "meas tran high FIND $out AT=[$number [expr {$second_edge - 0.05e-9}]]"
            lappend lines "let last = length(time) - 1"
            lappend lines "let low = ${out}\[last\]"
            lappend lines "let failed = [join [lmap name $names {string cat "($name gt 1e98)"}] " + "]"
            lappend lines "if failed > 0"
            lappend lines "  echo \"measurement failed in case $input at fanout $h\""
            lappend lines "  quit 1"
            lappend lines "end"
            lappend lines "echo \"delay $input $h [join [lmap name $names {string cat "\$&$name"}]]\""
        }
    }
    lappend lines "rusage all"
    lappend lines "echo \"deck done\""
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# Input capacitance and delays of every input from an ngspice log:
# {capacitance {input C} delays {input {h {rise fall in_fall in_rise}}}} in F and s
proc fit::read_log {text inputs vdd where} {
    variable fanouts
    set capacitance [dict create]
    set delays [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            capacitance {
                if {[llength $words] != 3 || ![char::is_number [lindex $words 2]]} {
                    error "$where: unreadable capacitance line: $line"
                }
                lassign $words -> input value
                if {$input ni $inputs || [dict exists $capacitance $input]} {
                    error "$where: capacitance line of no input or of one measured twice: $line"
                }
                if {$value <= 0 || $value > 1e-12} {
                    error "$where: input capacitance of $input is [fit::number $value] F"
                }
                dict set capacitance $input $value
            }
            delay {
                if {[llength $words] != 9} {
                    error "$where: unreadable delay line: $line"
                }
                lassign $words -> input h rise fall in_fall in_rise high low
                foreach value [lrange $words 3 end] {
                    if {![char::is_number $value]} {
                        error "$where: unreadable delay line: $line"
                    }
                }
                if {$input ni $inputs || $h ni $fanouts} {
                    error "$where: delay line of no bench: $line"
                }
                if {[dict exists $delays $input $h]} {
                    error "$where: $input at fanout $h measured twice"
                }
                foreach value [list $rise $fall $in_fall $in_rise] {
                    if {$value <= 0 || $value > 1e-9} {
                        error "$where: $input at fanout $h: a delay or edge of [fit::number $value] s"
                    }
                }
                if {abs($high - $vdd) > 0.01 * $vdd || abs($low) > 0.01 * $vdd} {
                    error "$where: $input at fanout $h: output at [fit::number $high] V before the second edge\
                        and [fit::number $low] V at the end, not settled"
                }
                dict set delays $input $h [list $rise $fall $in_fall $in_rise]
            }
        }
    }
    foreach input $inputs {
        if {![dict exists $capacitance $input]} {
            error "$where: no input capacitance of $input"
        }
        foreach h $fanouts {
            if {![dict exists $delays $input $h]} {
                error "$where: no delay of $input at fanout $h"
            }
        }
    }
    return [dict create capacitance $capacitance delays $delays]
}

# Least-squares line through the points, with the worst point's distance
# from it as a fraction of the line there: {slope intercept worst x}
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} {
        error "a line needs two points or more, with one y for each x"
    }
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$spread == 0} {
        error "a line needs two different x"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $count}]
    set worst -1.0
    set worst_x ""
    foreach x $xs y $ys {
        set on_line [expr {$slope * $x + $intercept}]
        if {$on_line <= 0} {
            error "the fitted line is not above 0 at $x"
        }
        set off [expr {abs($y - $on_line) / $on_line}]
        if {$off > $worst} {
            set worst $off
            set worst_x $x
        }
    }
    return [list $slope $intercept $worst $worst_x]
}

# Fit of one input: mean of rise and fall delay against h, in s
proc fit::fit_input {cell input by_fanout} {
    variable fanouts
    variable worst_limit
    set means {}
    foreach h $fanouts {
        lassign [dict get $by_fanout $h] rise fall
        lappend means [expr {($rise + $fall) / 2.0}]
    }
    lassign [fit::line $fanouts $means] slope intercept worst worst_h
    if {$slope <= 0} {
        error "$cell $input: the delay does not grow with fanout (slope [fit::number $slope] s)"
    }
    if {$worst > $worst_limit} {
        error [format "%s %s: the point at fanout %s lies %.2f %% off the fitted line, past %g %%" \
            $cell $input $worst_h [expr {100 * $worst}] [expr {100 * $worst_limit}]]
    }
    return [dict create slope $slope intercept $intercept worst $worst worst_h $worst_h means $means]
}

# g and p of every row of one library, in units of its reference
proc fit::normalise {rows fits} {
    set reference [fit::row_name [fit::reference]]
    if {![dict exists $fits $reference]} {
        error "no fit of the reference [lindex [fit::reference] 0]"
    }
    set tau [dict get $fits $reference slope]
    set figures [dict create]
    foreach row $rows {
        set name [fit::row_name $row]
        set found [dict get $fits $name]
        dict set figures $name [dict merge $found [dict create \
            g [expr {[dict get $found slope] / $tau}] \
            p [expr {[dict get $found intercept] / $tau}] tau $tau]]
    }
    return $figures
}

proc fit::textbook {text} {
    if {$text eq "-"} {
        return -
    }
    return [format %.4f [expr "double([string map {/ ./} $text])"]]
}

proc fit::hand {gate} {
    return [format %.4f [effort::hand_g [dict get $effort::cells $gate] [effort::read_gamma]]]
}

# The table: a line of column names, then one line per row
proc fit::table_text {rows figures} {
    set format "%-8s %-5s %7s %7s %6s %7s %8s   %-8s %7s %7s %9s"
    set lines [list [format $format cell input g p worst hand_g textbook kit_cell kit_g kit_p kit_worst]]
    foreach row $rows {
        lassign $row ours kit input -> gate textbook
        set name [fit::row_name $row]
        set columns [list $ours $input]
        foreach library {ours kit} {
            if {[dict exists $figures $library $name]} {
                set found [dict get $figures $library $name]
                set values [list [format %.4f [dict get $found g]] [format %.4f [dict get $found p]] \
                    [format %.2f%% [expr {100 * [dict get $found worst]}]]]
            } else {
                set values {- - -}
            }
            lappend columns {*}$values
            if {$library eq "ours"} {
                lappend columns [fit::hand $gate] [fit::textbook $textbook] $kit
            }
        }
        lappend lines [format $format {*}$columns]
    }
    return [join $lines \n]
}

proc fit::tau_line {figures} {
    set reference [fit::row_name [fit::reference]]
    set words {}
    foreach library {ours kit} {
        if {[dict exists $figures $library $reference]} {
            lappend words [format "%.3f ps for %s" [expr {[dict get $figures $library $reference tau] * 1e12}] \
                [fit::cell_name $library [fit::reference]]]
        }
    }
    return "tau [join $words {, }]"
}

# Runs commands, at most jobs at a time, and returns key -> {code output}
proc fit::run_all {jobs commands} {
    variable running [dict create]
    variable outputs [dict create]
    variable finished 0
    foreach {key command} $commands {
        while {[dict size $fit::running] >= $jobs} {
            vwait fit::finished
        }
        set channel [open |[concat $command {< /dev/null 2>@1}] r]
        fconfigure $channel -blocking 0
        dict set fit::running $key $channel
        dict set fit::outputs $key [list 0 ""]
        fileevent $channel readable [list fit::readable $key $channel]
    }
    while {[dict size $fit::running] > 0} {
        vwait fit::finished
    }
    return $fit::outputs
}

proc fit::readable {key channel} {
    set text "[lindex [dict get $fit::outputs $key] 1][read $channel]"
    if {![eof $channel]} {
        dict set fit::outputs $key [list 0 $text]
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    if {$code && ![regexp {child process exited abnormally} $message]} {
        append text $message
    }
    dict set fit::outputs $key [list $code [string trim $text]]
    dict unset fit::running $key
    incr fit::finished
}

# Fits of the rows in the libraries: library -> row name -> figures
# One process runs each cell, those with the most rows first.
proc fit::run {rows libraries options} {
    variable script
    variable corner
    set vdd [dict get [char::corner $corner] vdd]
    set out [file normalize [dict get $options --out]]
    set jobs [dict get $options --jobs]
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        error "--jobs is \"$jobs\", not a positive whole number"
    }

    # Every netlist is there before any run starts
    set runs {}
    foreach library $libraries {
        set option [dict get $fit::libraries $library option]
        set cells [dict create]
        foreach row $rows {
            dict lappend cells [fit::cell_name $library $row] $row
        }
        dict for {cell cell_rows} $cells {
            set netlist [file normalize [file join [dict get $options $option] $cell.spice]]
            if {![file isfile $netlist]} {
                error "no netlist [effort::shown $netlist] for $cell; [dict get $fit::libraries $library writer] writes it"
            }
            fit::ports $netlist $cell
            lappend runs [list $library $cell $netlist $cell_rows]
        }
    }
    set runs [lsort -decreasing -command fit::by_rows $runs]

    set commands {}
    foreach run $runs {
        lassign $run library cell netlist cell_rows
        lappend commands $cell [list [info nameofexecutable] $script simulate $cell $netlist \
            [file join $out $library] {*}[lmap row $cell_rows {lindex $row 2}]]
    }
    set outputs [fit::run_all $jobs $commands]

    set problems {}
    foreach run $runs {
        set cell [lindex $run 1]
        lassign [dict get $outputs $cell] code text
        if {$code} {
            regsub -all -line {^effort: } $text "" text
            lappend problems [expr {$text eq "" ? "$cell: the run stopped with no message" : $text}]
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }

    set figures [dict create]
    foreach library $libraries {
        set fits [dict create]
        foreach run $runs {
            lassign $run run_library cell netlist cell_rows
            if {$run_library ne $library} {
                continue
            }
            set log [file join $out $library $cell.log]
            set inputs [lmap row $cell_rows {lindex $row 2}]
            set measured [fit::read_log [char::read_file $log] $inputs $vdd [effort::shown $log]]
            foreach row $cell_rows {
                set input [lindex $row 2]
                set found [fit::fit_input $cell $input [dict get $measured delays $input]]
                dict set found capacitance [dict get $measured capacitance $input]
                dict set found edges [dict get $measured delays $input]
                dict set fits [fit::row_name $row] $found
            }
        }
        dict set figures $library [fit::normalise $rows $fits]
    }
    return $figures
}

proc fit::by_rows {first second} {
    expr {[llength [lindex $first 3]] - [llength [lindex $second 3]]}
}

# One cell's ngspice run, in a process of its own
proc fit::simulate {cell netlist folder inputs} {
    variable rows
    variable corner
    set cell_rows {}
    foreach input $inputs {
        set found ""
        foreach row $rows {
            if {[lindex $row 2] eq $input && $cell in [list [fit::cell_name ours $row] [fit::cell_name kit $row]]} {
                set found $row
            }
        }
        if {$found eq ""} {
            error "$cell has no row of input $input"
        }
        lappend cell_rows $found
    }
    set ports [fit::ports $netlist $cell]

    # The kit's ngspice settings, in the run folder as the kit asks. Every
    # device copies the kit's binned models, and with these settings ngspice
    # read 144 instances of aoi21_1 in 11 s instead of 66 s. A nand2_1 deck
    # gave the same delays with and without them, to every printed digit.
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $folder .spiceinit]
    set deck [file join $folder $cell.sp]
    char::write_file $deck [fit::deck $cell [char::corner $corner] $netlist $ports $cell_rows]
    file delete -force [file join $folder $cell.log]
    char::simulate $deck [file join $folder $cell.log]
}

# A table as {columns rows}, rows as row name -> column -> value
proc fit::parse_table {text where} {
    set columns ""
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$columns eq ""} {
            if {[lrange $words 0 1] ne {cell input}} {
                error "$where:$number: the first line that is no comment must name the columns"
            }
            set columns $words
            continue
        }
        if {[llength $words] != [llength $columns]} {
            error "$where:$number: [llength $words] columns, [llength $columns] wanted"
        }
        set name [lindex $words 0]:[lindex $words 1]
        if {[dict exists $table $name]} {
            error "$where:$number: $name is in the table twice"
        }
        set row [dict create]
        foreach column $columns word $words {
            dict set row $column $word
        }
        dict set table $name $row
    }
    if {$columns eq ""} {
        error "$where holds no table"
    }
    return [list $columns $table]
}

# Figures of a fresh table against the committed one: {problems count}
proc fit::compare {committed fresh where} {
    variable check_limit
    variable compared
    lassign $committed committed_columns committed_rows
    lassign $fresh fresh_columns fresh_rows
    if {$committed_columns ne $fresh_columns} {
        return [list [list "$where has the columns {$committed_columns}, the fit {$fresh_columns}"] 0]
    }
    foreach column $compared {
        if {$column ni $committed_columns} {
            return [list [list "$where has no column $column"] 0]
        }
    }
    set problems {}
    foreach name [dict keys $committed_rows] {
        if {![dict exists $fresh_rows $name]} {
            lappend problems "[string map {: " "} $name] is in $where and not in the fit"
        }
    }
    foreach name [dict keys $fresh_rows] {
        if {![dict exists $committed_rows $name]} {
            lappend problems "[string map {: " "} $name] is in the fit and not in $where"
        }
    }
    set count 0
    dict for {name row} $committed_rows {
        if {![dict exists $fresh_rows $name]} {
            continue
        }
        lassign [split $name :] cell input
        foreach column $compared {
            if {[string match kit_* $column]} {
                set label "[dict get $row kit_cell] $input: [string range $column 4 end]"
            } else {
                set label "$cell $input: $column"
            }
            set old [dict get $row $column]
            set new [dict get $fresh_rows $name $column]
            incr count
            if {![char::is_number $old] || ![char::is_number $new] || $old == 0} {
                lappend problems "$label is $new in the fit and $old in $where"
                continue
            }
            set change [expr {($new - $old) / double($old)}]
            if {abs($change) > $check_limit} {
                lappend problems [format "%s %s against %s in %s (%+.1f %%), past %g %%" \
                    $label $new $old $where [expr {100 * $change}] [expr {100 * $check_limit}]]
            }
        }
    }
    return [list $problems $count]
}

proc fit::main {arguments} {
    variable rows
    variable corner
    variable fanouts
    variable check_limit
    if {[llength $arguments] == 0 || [lindex $arguments 0] in {--help -h}} {
        puts [fit::usage]
        return
    }
    set arguments [lassign $arguments command]
    set usage "see tclsh effort/fit.tcl --help"
    set defaults [dict create --jobs [exec nproc] --out [file join $char::root build effort fit] \
        --netlists [file join $char::root build extracted] --kit [file join $char::root build effort kit] \
        --library both --commit ""]
    switch -- $command {
        simulate {
            set inputs [lassign $arguments cell netlist folder]
            if {[llength $inputs] == 0} {
                error "simulate needs CELL NETLIST FOLDER INPUT ..."
            }
            fit::simulate $cell $netlist $folder $inputs
        }
        kit {
            if {[llength $arguments] != 1} {
                error "kit needs one FOLDER; $usage"
            }
            set folder [lindex $arguments 0]
            set cells [lsort -unique [lmap row $rows {fit::cell_name kit $row}]]
            exec signoff extract [file join $char::root signoff scsparefab.toml] {*}$cells -j 2 \
                --to $folder --out [file join [file dirname $folder] kit_extract] >@ stdout 2>@ stderr
        }
        fit {
            lassign [char::options $arguments $defaults $usage] options words
            switch -- [dict get $options --library] {
                both {set libraries {ours kit}}
                ours - kit {set libraries [list [dict get $options --library]]}
                default {error "--library is [dict get $options --library], not ours, kit or both"}
            }
            if {[dict get $options --commit] ne ""} {
                error "--commit is for table only"
            }
            set selected [fit::select $words]
            set figures [fit::run $selected $libraries $options]
            set text "# [fit::tau_line $figures]\n[fit::table_text $selected $figures]\n"
            char::write_file [file join [dict get $options --out] fits.txt] $text
            puts -nonewline $text
        }
        table - check {
            lassign [char::options $arguments $defaults $usage] options words
            if {[llength $words] != 1} {
                error "$command needs one FILE and no rows; $usage"
            }
            if {[dict get $options --library] ne "both"} {
                error "$command fits every row of both libraries, so it takes no --library"
            }
            set path [lindex $words 0]
            set commit [dict get $options --commit]
            if {$command eq "table" && ![regexp {^[0-9a-f]{7,40}$} $commit]} {
                error "table needs --commit with the commit of the run"
            }
            if {$command eq "check" && $commit ne ""} {
                error "--commit is for table only"
            }
            if {$command eq "check" && ![file isfile $path]} {
                error "no table $path; make effort-table writes it"
            }
            set figures [fit::run $rows {ours kit} $options]
            set table [fit::table_text $rows $figures]
            set lines [list \
                "# Logical effort g and parasitic delay p at $corner, fitted as d = tau (g h + p) to the\
                    mean of rise and fall delay at fanout h = [lindex $fanouts 0] to [lindex $fanouts end]" \
                "# g and p in units of each library's inv_2, with [fit::tau_line $figures]" \
                "# worst: the point farthest from its line, in % of the line's delay there" \
                "# hand_g: from inv_2's drawn widths (effort/effort.tcl); textbook: on an inverter of n 1 and p 2" \
                $table]
            char::write_file [file join [dict get $options --out] fits.txt] "[join $lines \n]\n"
            if {$command eq "table"} {
                set generator "# Written by tclsh effort/fit.tcl table at commit $commit; not to be edited by hand"
                char::write_file $path "[join [linsert $lines 0 $generator] \n]\n"
                puts "effort-table: wrote $path"
                return
            }
            lassign [fit::compare [fit::parse_table [char::read_file $path] $path] \
                [fit::parse_table $table "the fit"] $path] problems count
            foreach problem $problems {
                puts "effort-check: $problem"
            }
            if {[llength $problems] > 0} {
                error "[llength $problems] of $count figures differ from $path by more than\
                    [expr {round(100 * $check_limit)}] %, or are missing"
            }
            puts "effort-check: $count figures within [expr {round(100 * $check_limit)}] % of $path"
        }
        default {
            error "unknown command $command; $usage"
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {fit::main $::argv} message]} {
        puts stderr "effort: $message"
        exit 1
    }
}
