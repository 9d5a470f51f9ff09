# Characterises one cell at one corner with ngspice
# tclsh char/char.tcl CELL CORNER [--netlist PATH] [--out FOLDER]

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval char {
    # Input ramps start here, after the operating point
    variable start 0.1e-9
}

# Source name of a pin
proc char::source {pin} {
    return "vsrc_[string tolower $pin]"
}

proc char::number {value} {
    return [format %.6g $value]
}

# One ngspice deck for every table point of the cell
# A cell whose leakage comes from its bench leaves the states out.
proc char::deck {cell corner netlist ports {states 1}} {
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set entry [char::entry $cell]
    set kind [dict get $entry kind]
    set inputs [char::pins $cell input]
    set outputs [char::pins $cell output]

    set lines {}
    lappend lines "* $cell at $process, [char::number $vdd] V, [dict get $corner temp] C, written by char/char.tcl"
    lappend lines ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $process"
    lappend lines ".include \"$netlist\""
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option gmin=1e-15"
    lappend lines ""

    # Supplies and bodies
    foreach pin [char::pins $cell power nwell] {
        lappend lines "[char::source $pin] $pin 0 [char::number $vdd]"
    }
    foreach pin [char::pins $cell ground pwell] {
        lappend lines "[char::source $pin] $pin 0 0"
    }

    # Every input is a three-point PWL, altered for each point
    foreach pin $inputs {
        lappend lines "[char::source $pin] $pin 0 pwl(0 0 1e-9 0 2e-9 0)"
    }
    if {$kind eq "logic"} {
        lappend lines "cload [lindex $outputs 0] 0 1e-15"
    }
    lappend lines "xdut $ports $cell"
    lappend lines ""

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set numdgt=10"
    lappend lines "let vdd = [char::number $vdd]"
    set supplies [lmap pin [char::pins $cell power nwell] {string cat "i([char::source $pin])"}]
    set supply_sum [expr {[llength $supplies] ? [join $supplies " + "] : "0"}]

    # Leakage of every input state
    set number 0
    foreach state [expr {$states ? [char::states $inputs] : {}}] {
        dict for {pin value} $state {
            set level [expr {$value ? $vdd : 0}]
            lappend lines "alter @[char::source $pin]\[pwl\] = \[ 0 $level 1e-9 $level 2e-9 $level \]"
        }
        lappend lines "op"
        lappend lines "let power = -vdd * ($supply_sum)"
        lappend lines "echo \"leakage $number \$&power\""
        lappend lines "destroy all"
        incr number
    }

    # Input capacitance of a cell without outputs
    # One ramp per edge at the capacitance slew, with the other inputs low,
    # and the charge that the source delivers until 2 ns after the ramp.
    if {$kind eq "input"} {
        set swing [expr {($grid::slew_upper - $grid::slew_lower) / 100.0}]
        set ramp [expr {$grid::capacitance_slew * 1e-9 / $swing}]
        set ramp_end [char::number [expr {$char::start + $ramp}]]
        set stop [char::number [expr {$char::start + $ramp + 2e-9}]]
        set step [char::number [expr {$ramp / 100}]]
        set longest [char::number [expr {($ramp + 2e-9) / 50}]]
        set start [char::number $char::start]
        lappend lines "option reltol=1e-5 trtol=0.25"
        foreach pin $inputs {
            foreach other $inputs {
                lappend lines "alter @[char::source $other]\[pwl\] = \[ 0 0 1e-9 0 2e-9 0 \]"
            }
            foreach edge {rise fall} {
                set from [expr {$edge eq "rise" ? 0 : $vdd}]
                set to [expr {$edge eq "rise" ? $vdd : 0}]
                lappend lines "alter @[char::source $pin]\[pwl\] = \[ 0 $from $start $from $ramp_end $to \]"
                lappend lines "tran $step $stop 0 $longest"
                lappend lines "let input_charge = 1e99"
                lappend lines "meas tran input_charge INTEG i([char::source $pin]) FROM=$start"
                lappend lines "if input_charge gt 1e98"
                lappend lines "  echo \"measurement failed in case $pin $edge capacitance\""
                lappend lines "  quit 1"
                lappend lines "end"
                lappend lines "echo \"capacitance $pin $edge \$&input_charge\""
                lappend lines "destroy all"
            }
        }
    }

    if {$kind eq "logic"} {
        set output [lindex $outputs 0]
        lappend lines "let slews = vector([llength $grid::slews])"
        set index 0
        foreach slew $grid::slews {
            lappend lines "let slews\[$index\] = [char::number [expr {$slew * 1e-9}]]"
            incr index
        }
        lappend lines "let loads = vector([llength $grid::loads])"
        set index 0
        foreach load $grid::loads {
            lappend lines "let loads\[$index\] = [char::number [expr {$load * 1e-12}]]"
            incr index
        }
        set half [char::number [expr {$vdd * $grid::delay_threshold / 100.0}]]
        set lower [char::number [expr {$vdd * $grid::slew_lower / 100.0}]]
        set upper [char::number [expr {$vdd * $grid::slew_upper / 100.0}]]
        set swing [expr {($grid::slew_upper - $grid::slew_lower) / 100.0}]
        set start [char::number $char::start]

        # Transients take ngspice's own step control, tightened, with a longest
        # step of a fiftieth of the run. A step fixed at the edge's scale spent
        # nine in ten time points on the settle wait after the edge.
        lappend lines "option reltol=1e-5 trtol=0.25"

        set number 0
        foreach case [char::cases $cell] {
            set pin [dict get $case pin]
            set edge [string toupper [dict get $case edge]]
            set out [string toupper [dict get $case out]]
            lappend lines [string trimright "* case $number: $pin [dict get $case edge] [char::when [dict get $case side]]"]
            dict for {side value} [dict get $case side] {
                set level [expr {$value ? $vdd : 0}]
                lappend lines "alter @[char::source $side]\[pwl\] = \[ 0 $level 1e-9 $level 2e-9 $level \]"
            }
            set from [expr {[dict get $case edge] eq "rise" ? 0 : $vdd}]
            set to [expr {[dict get $case edge] eq "rise" ? $vdd : 0}]
            # Each run lasts 2 ns plus 200 kohm times the load after the ramp, over ten
            # time constants of the weakest pull-up at ss, so that the energy integral is
            # complete. The end check catches a cell that is still moving.
            lappend lines "let row = 0"
            lappend lines "while row < [llength $grid::slews]"
            lappend lines "  let column = 0"
            lappend lines "  while column < [llength $grid::loads]"
            lappend lines "    let ramp_end = $start + slews\[row\] / $swing"
            lappend lines "    let stop = ramp_end + 2e-9 + 2e5 * loads\[column\]"
            lappend lines "    let step = (ramp_end - $start + 2e4 * loads\[column\]) / 200"
            lappend lines "    let longest = (stop - $start) / 50"
            lappend lines "    alter @[char::source $pin]\[pwl\] = \[ 0 $from $start $from \$&ramp_end $to \]"
            lappend lines "    alter cload = loads\[column\]"
            lappend lines "    tran \$&step \$&stop 0 \$&longest"
            # A failed meas leaves its vector at the mark, and the run stops there.
            set names {input_time output_time lower_time upper_time supply_charge input_charge}
            foreach name $names {
                lappend lines "    let $name = 1e99"
            }
            lappend lines "    meas tran input_time WHEN v($pin)=$half $edge=1"
            lappend lines "    meas tran output_time WHEN v($output)=$half $out=1"
            lappend lines "    meas tran lower_time WHEN v($output)=$lower $out=1"
            lappend lines "    meas tran upper_time WHEN v($output)=$upper $out=1"
            lappend lines "    let supply_current = $supply_sum"
            lappend lines "    let input_current = i([char::source $pin])"
            lappend lines "    meas tran supply_charge INTEG supply_current FROM=$start"
            lappend lines "    meas tran input_charge INTEG input_current FROM=$start"
            lappend lines "    let failed = [join [lmap name $names {string cat "($name gt 1e98)"}] " + "]"
            lappend lines "    if failed > 0"
            lappend lines "      echo \"measurement failed in case $number at point \$&row \$&column\""
            lappend lines "      quit 1"
            lappend lines "    end"
            set far [expr {$out eq "RISE" ? "upper_time" : "lower_time"}]
            lappend lines "    let points = length(time)"
            lappend lines "    let settle = mean(time gt $far) * points"
            lappend lines "    echo \"steps $number \$&row \$&column \$&points \$&settle\""
            lappend lines "    let last = length(time) - 1"
            lappend lines "    let end_time = time\[last\]"
            lappend lines "    let final = v($output)\[last\]"
            lappend lines "    echo \"point $number \$&row \$&column \$&end_time \$&input_time \$&output_time\
                \$&lower_time \$&upper_time \$&supply_charge \$&input_charge \$&final\""
            lappend lines "    destroy all"
            lappend lines "    let column = column + 1"
            lappend lines "  end"
            lappend lines "  let row = row + 1"
            lappend lines "end"
            incr number
        }
    }
    lappend lines "rusage all"
    lappend lines "echo \"deck done\""
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc char::value {text deck} {
    if {![char::is_number $text] || abs($text) > 1e90} {
        error "$deck: a measurement gave '$text', not a figure"
    }
    return $text
}

# Tables and figures from the log
proc char::results {cell corner text deck} {
    set vdd [dict get $corner vdd]
    set inputs [char::pins $cell input]
    set states [char::states $inputs]
    set kind [dict get [char::entry $cell] kind]

    # Leakage in nW per state
    set leakage {}
    foreach {-> number power} [regexp -all -line -inline {^leakage (\d+) (\S+)$} $text] {
        lappend leakage [expr {[char::value $power $deck] * 1e9}]
    }
    if {[llength $leakage] != [llength $states]} {
        error "$deck: [llength $leakage] leakage states measured, [llength $states] wanted"
    }
    set result [dict create cell $cell vdd $vdd \
        process [dict get $corner process] temp [dict get $corner temp]]
    set sum 0.0
    set whens {}
    foreach state $states power $leakage {
        if {$power < 0} {
            set name [expr {[dict size $state] ? "in state [char::when $state]" : "with no inputs"}]
            error "$cell: leakage $name is negative ([char::number $power] nW at\
                [dict get $corner process], [dict get $corner temp] C), a residue of ngspice and no figure"
        }
        set sum [expr {$sum + $power}]
        lappend whens [char::when $state] $power
    }
    dict set result leakage $whens
    dict set result leakage_average [expr {$sum / [llength $states]}]
    if {$kind eq "input"} {
        dict set result capacitance [char::capacitance_results $cell $corner $text $deck]
    }
    if {$kind ne "logic"} {
        return $result
    }

    # Raw points per case
    set cases [char::cases $cell]
    set points [dict create]
    foreach line [split $text \n] {
        if {![string match "point *" $line]} {
            continue
        }
        set words [lrange $line 1 end]
        if {[llength $words] != 11} {
            error "$deck: unreadable point line: $line"
        }
        foreach word $words {
            char::value $word $deck
        }
        lassign $words number row column
        set key [list [expr {int($number)}] [expr {int($row)}] [expr {int($column)}]]
        if {[dict exists $points $key]} {
            error "$deck: point $key measured twice"
        }
        dict set points $key [lrange $words 3 end]
    }

    set count [expr {[llength $cases] * [llength $grid::slews] * [llength $grid::loads]}]
    if {[dict size $points] != $count} {
        error "$deck: [dict size $points] points measured, $count wanted"
    }

    set capacitance_row [lsearch -exact -real $grid::slews $grid::capacitance_slew]
    set capacitance_column [lsearch -exact -real $grid::loads $grid::capacitance_load]
    if {$capacitance_row < 0 || $capacitance_column < 0} {
        error "the capacitance point is not on the grid"
    }

    set measured [dict create]
    set capacitance [dict create]
    set number 0
    foreach case $cases {
        set pin [dict get $case pin]
        set out [dict get $case out]
        set before [dict merge [dict get $case side] [list $pin [expr {[dict get $case edge] eq "fall"}]]]
        set after [dict merge [dict get $case side] [list $pin [expr {[dict get $case edge] eq "rise"}]]]
        set leak_before [expr {[dict get $whens [char::when [char::ordered $before $inputs]]] * 1e-9}]
        set leak_after [expr {[dict get $whens [char::when [char::ordered $after $inputs]]] * 1e-9}]
        set entries {}
        for {set row 0} {$row < [llength $grid::slews]} {incr row} {
            for {set column 0} {$column < [llength $grid::loads]} {incr column} {
                lassign [dict get $points [list $number $row $column]] \
                    stop input_time output_time lower_time upper_time supply_charge input_charge final
                set where "$deck, case $number ($pin [dict get $case edge]), point $row $column"
                set target [expr {$out eq "rise" ? $vdd : 0.0}]
                if {abs($final - $target) > 0.01 * $vdd} {
                    error "$where: output at [char::number $final] V at the end, not settled"
                }
                set load [expr {[lindex $grid::loads $column] * 1e-12}]
                set delay [expr {($output_time - $input_time) * 1e9}]
                set transition [expr {abs($upper_time - $lower_time) * 1e9}]
                set energy [expr {-$vdd * $supply_charge
                    - $leak_before * ($output_time - $char::start)
                    - $leak_after * ($stop - $output_time)}]
                if {$out eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                lappend entries [list $delay $transition [expr {$energy * 1e12}]]
                if {$row == $capacitance_row && $column == $capacitance_column} {
                    set charge [expr {[dict get $case edge] eq "rise" ? -$input_charge : $input_charge}]
                    set value [expr {$charge / $vdd * 1e12}]
                    if {$value <= 0} {
                        error "$where: input charge [char::number $input_charge] C has the wrong sign"
                    }
                    set key [list $pin [dict get $case edge]]
                    if {![dict exists $capacitance $key] || $value > [dict get $capacitance $key]} {
                        dict set capacitance $key $value
                    }
                }
            }
        }
        dict lappend measured [list $pin $out] $entries
        incr number
    }

    # Tables per arc
    set arcs {}
    foreach pin $inputs {
        set arc [dict create pin $pin output [dict get [lindex $cases 0] output] \
            sense [char::sense $cases $pin]]
        foreach out {rise fall} {
            if {![dict exists $measured [list $pin $out]]} {
                error "$cell: $pin has no case with the output's $out"
            }
            set picked [char::slowest [dict get $measured [list $pin $out]]]
            dict set arc cell_$out [lmap entry $picked {lindex $entry 0}]
            dict set arc ${out}_transition [lmap entry $picked {lindex $entry 1}]
            dict set arc ${out}_power [lmap entry $picked {lindex $entry 2}]
        }
        lappend arcs $arc
    }
    dict set result arcs $arcs
    set pins {}
    foreach pin $inputs {
        lappend pins $pin [list rise [dict get $capacitance [list $pin rise]] \
            fall [dict get $capacitance [list $pin fall]]]
    }
    dict set result capacitance $pins
    return $result
}

# Input capacitance in pF of a cell without outputs, as charge over swing
proc char::capacitance_results {cell corner text deck} {
    set vdd [dict get $corner vdd]
    set found [dict create]
    foreach {-> pin edge charge} [regexp -all -line -inline {^capacitance (\S+) (rise|fall) (\S+)$} $text] {
        if {[dict exists $found $pin $edge]} {
            error "$deck: capacitance of $pin at its $edge measured twice"
        }
        set charge [char::value $charge $deck]
        set value [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
        if {$value <= 0} {
            error "$deck: $pin $edge: input charge [char::number $charge] C has the wrong sign"
        }
        dict set found $pin $edge $value
    }
    set pins {}
    foreach pin [char::pins $cell input] {
        foreach edge {rise fall} {
            if {![dict exists $found $pin $edge]} {
                error "$deck: no capacitance of $pin at its $edge"
            }
        }
        lappend pins $pin [list rise [dict get $found $pin rise] fall [dict get $found $pin fall]]
    }
    if {[dict size $found] != [llength [char::pins $cell input]]} {
        error "$deck: capacitance of pins that are no inputs: [join [dict keys $found] {, }]"
    }
    return $pins
}

# Where the run's time went, from ngspice's summary and the steps lines
# settle is the share of accepted time points after the output's far threshold.
proc char::profile {text deck} {
    set profile [dict create]
    foreach {key pattern} {
        models {^Netlist loading time = (\S+)}
        analysis {^Total analysis time \(seconds\) = (\S+)}
        points {^Transient timepoints = (\S+)}
        rejected {^Rejected timepoints = (\S+)}
    } {
        set found [regexp -all -line -inline $pattern $text]
        if {[llength $found] != 2} {
            error "$deck: ngspice's summary has [expr {[llength $found] / 2}] lines of $key, one wanted"
        }
        dict set profile $key [char::value [lindex $found 1] $deck]
    }

    set transients 0
    set accepted 0.0
    set late 0.0
    foreach line [regexp -all -line -inline {^steps .*$} $text] {
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $words] != 5} {
            error "$deck: unreadable steps line: $line"
        }
        foreach word $words {
            char::value $word $deck
        }
        set accepted [expr {$accepted + [lindex $words 3]}]
        set late [expr {$late + [lindex $words 4]}]
        incr transients
    }
    set points [regexp -all -line {^point } $text]
    if {$transients != $points} {
        error "$deck: $transients steps lines for $points points"
    }
    dict set profile transients $transients
    dict set profile settle [expr {$accepted > 0 ? $late / $accepted : 0.0}]
    return $profile
}

proc char::profile_words {profile} {
    set words [format "model load %.1f s, analysis %.1f s" \
        [dict get $profile models] [dict get $profile analysis]]
    if {[dict get $profile transients] > 0} {
        append words [format ", %d transients, %d time points (%d rejected), %.0f %% of them after the output's far threshold" \
            [dict get $profile transients] [dict get $profile points] [dict get $profile rejected] \
            [expr {100.0 * [dict get $profile settle]}]]
    }
    return $words
}

# [spice] options and includes of the sign-off configuration, as sign-off
# adds them to every bench
proc char::spice_settings {{path ""}} {
    if {$path eq ""} {
        set path [file join $char::root signoff scsparefab.toml]
    }
    if {![file readable $path]} {
        error "cannot read the \[spice\] table in $path"
    }
    set text [char::read_file $path]
    if {![regexp {(?:^|\n)\[spice\]\n(.*?)(?=\n\[|$)} $text -> table]} {
        error "$path has no \[spice\] table"
    }
    regsub -all -line {#.*$} $table "" table
    set settings [dict create options "" include {}]
    if {[regexp {(?:^|\n)\s*options\s*=\s*"([^"]*)"} $table -> options]} {
        dict set settings options $options
    }
    if {[regexp {(?:^|\n)\s*include\s*=\s*\[([^\]]*)\]} $table -> list]} {
        foreach {-> item} [regexp -all -inline {"([^"]*)"} $list] {
            set item [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $item]
            if {![file readable $item]} {
                error "$path: \[spice\] include $item cannot be read"
            }
            dict lappend settings include $item
        }
    }
    return $settings
}

# A bench deck of the cell, with the models, corner and netlist that
# sign-off would give it
proc char::bench_deck {cell corner netlist bench} {
    set path [file join $char::root $bench]
    if {![file readable $path]} {
        error "$cell: cannot read its bench $path"
    }
    set lines [split [string trimright [char::read_file $path]] \n]
    set ends [lsearch -all -regexp $lines {(?i)^\s*\.endc\s*$}]
    if {[llength $ends] != 1} {
        error "$cell: $path has [llength $ends] .endc lines, one wanted"
    }
    set settings [char::spice_settings]
    set header [list ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" [dict get $corner process]"]
    foreach include [dict get $settings include] {
        lappend header ".include \"$include\""
    }
    lappend header ".include \"$netlist\"" ".temp [dict get $corner temp]" \
        ".param vdd=[char::number [dict get $corner vdd]]"
    if {[dict get $settings options] ne ""} {
        lappend header ".option [dict get $settings options]"
    }
    set end [lindex $ends 0]
    set deck [list [lindex $lines 0] "* $cell at [dict get $corner process], written by char/char.tcl from $bench" \
        {*}$header {*}[lrange $lines 1 [expr {$end - 1}]] "rusage all" "echo \"deck done\"" \
        {*}[lrange $lines $end end]]
    return "[join $deck \n]\n"
}

# Leakage of a cell from its bench's supply current in fA
proc char::bench_results {cell corner text deck figure} {
    set found [regexp -all -line -inline "^$figure = (\\S+)$" $text]
    if {[llength $found] != 2} {
        error "$deck: [expr {[llength $found] / 2}] values of $figure, one wanted"
    }
    set current [char::value [lindex $found 1] $deck]
    set power [expr {$current * 1e-15 * [dict get $corner vdd] * 1e9}]
    if {$power < 0} {
        error "$cell: leakage from its bench is negative ([char::number $current] fA at\
            [dict get $corner process], [dict get $corner temp] C), a residue of ngspice and no figure"
    }
    return [dict create cell $cell vdd [dict get $corner vdd] process [dict get $corner process] \
        temp [dict get $corner temp] leakage [list {} $power] leakage_average $power]
}

# A state dict in the inputs' order
proc char::ordered {state inputs} {
    set ordered [dict create]
    foreach pin $inputs {
        dict set ordered $pin [dict get $state $pin]
    }
    return $ordered
}

proc char::main {arguments} {
    set usage "usage: tclsh char/char.tcl CELL CORNER \[--netlist PATH\] \[--out FOLDER\]"
    set defaults [dict create --netlist "" --out ""]
    lassign [char::arguments $arguments $defaults 2 $usage] options positional
    lassign $positional cell corner_name
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    char::entry $cell
    set corner [char::corner $corner_name]
    set netlist [dict get $options --netlist]
    if {$netlist eq ""} {
        set netlist [file join $char::root build extracted $cell.spice]
    }
    set netlist [file normalize $netlist]
    set out [dict get $options --out]
    if {$out eq ""} {
        set out [file join $char::root build char $corner_name]
    }

    set ports [char::netlist_ports $netlist $cell]
    set deck [file join $out $cell.sp]
    set log [file join $out $cell.spice.log]
    file delete -force [file join $out $cell.result]
    set entry [char::entry $cell]
    set bench [dict exists $entry leakage_bench]
    if {$bench} {
        lassign [dict get $entry leakage_bench] bench_deck figure
        char::write_file $deck [char::bench_deck $cell $corner $netlist $bench_deck]
    } else {
        char::write_file $deck [char::deck $cell $corner $netlist $ports]
    }
    set started [clock milliseconds]
    set text [char::simulate $deck $log]
    if {$bench} {
        set result [char::bench_results $cell $corner $text $deck $figure]
    } else {
        set result [char::results $cell $corner $text $deck]
    }
    set profile [char::profile $text $deck]

    # A cell with inputs and a leakage bench gets its input capacitance from
    # a second deck
    if {$bench && [dict get $entry kind] eq "input"} {
        set deck [file join $out $cell.capacitance.sp]
        set log [file join $out $cell.capacitance.spice.log]
        char::write_file $deck [char::deck $cell $corner $netlist $ports 0]
        set text [char::simulate $deck $log]
        dict set result capacitance [char::capacitance_results $cell $corner $text $deck]
        set second [char::profile $text $deck]
        foreach key {models analysis} {
            dict set profile $key [expr {[dict get $profile $key] + [dict get $second $key]}]
        }
    }
    dict set result corner $corner_name
    set lines {}
    dict for {key value} $result {
        lappend lines [list $key $value]
    }
    char::write_file [file join $out $cell.result] "[join $lines \n]\n"
    puts "char: $cell $corner_name: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s;\
        [char::profile_words $profile]"
}

if {[info script] eq $::argv0} {
    if {[catch {char::main $::argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
