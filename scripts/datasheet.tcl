# One-page datasheets of the library cells
# tclsh scripts/datasheet.tcl pages FOLDER [options] CELL ...
# tclsh scripts/datasheet.tcl bench VALUES LIMITS COMMIT OUTPUT
# tclsh scripts/datasheet.tcl compare COMMITTED BUILT
# tclsh scripts/datasheet.tcl check-bench COMMITTED VALUES LIMITS

source [file join [file dirname [file dirname [file normalize [info script]]]] char common.tcl]
source [file join [file dirname [file normalize [info script]]] nwell_junction.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches diode_figures.tcl]

namespace eval datasheet {
    variable generator scripts/datasheet.tcl

    # Timing is read at this input transition (ns) and load (pF)
    variable slew 0.1
    variable load 0.005

    # Sites are 0.46 um wide
    variable site_width 0.46

    # Kit cell beside each of ours, and whether the kit's Liberty has it
    # The kit's tap and fill cells are in its LEF only.
    variable kit_cells {
        scsparefab__tap_1 {sky130_fd_sc_hd__tapvpwrvgnd_1 lef}
        scsparefab__fill_1 {sky130_fd_sc_hd__fill_1 lef}
        scsparefab__fill_2 {sky130_fd_sc_hd__fill_2 lef}
        scsparefab__inv_2 {sky130_fd_sc_hd__inv_2 liberty}
        scsparefab__nand2_1 {sky130_fd_sc_hd__nand2_1 liberty}
        scsparefab__nor2_1 {sky130_fd_sc_hd__nor2_1 liberty}
        scsparefab__tiehilo_1 {sky130_fd_sc_hd__conb_1 liberty}
        scsparefab__aoi21_1 {sky130_fd_sc_hd__a21oi_1 liberty}
        scsparefab__decap_4 {sky130_fd_sc_hd__decap_4 liberty}
        scsparefab__decap_8 {sky130_fd_sc_hd__decap_8 liberty}
        scsparefab__diode_2 {sky130_fd_sc_hd__diode_2 liberty}
    }

    # Opening of each page: the kind of cell, then what it holds
    # The function of each output is added from the Liberty.
    variable designs {
        scsparefab__tap_1 {
            "Well tap"
            "The n-well is tied to VPWR and the substrate to VGND inside the cell, so the cell has no VPB or VNB pin."
        }
        scsparefab__fill_1 {
            "Filler of one site"
            "It holds the rails, the n-well and the implant bands, and no devices."
        }
        scsparefab__fill_2 {
            "Filler of two sites"
            "It holds the rails, the n-well and the implant bands, and no devices."
        }
        scsparefab__inv_2 {
            "Inverter"
            "Two unit fingers share the output strip in the middle."
        }
        scsparefab__nand2_1 {
            "Two-input NAND"
            "The pull-down is two A-B stacks of unit nfets and the pull-up one unit pfet per input."
        }
        scsparefab__nor2_1 {
            "Two-input NOR"
            "The pull-down is one unit nfet per input and the pull-up two A-B stacks of unit pfets."
        }
        scsparefab__aoi21_1 {
            "AND-OR-invert"
            "The pull-down is two A1-A2 stacks of unit nfets and one unit nfet for B1, and the pull-up has two unit pfets per input."
        }
        scsparefab__tiehilo_1 {
            "Tie cell"
            "Each output device is gated from an internal node that a diode-connected device holds near its rail, so no gate is wired to a rail or an output."
        }
        scsparefab__decap_4 {
            "Supply decoupling capacitor"
            "It is an nfet with its gate on VPWR and a pfet with its gate on VGND, each with L = 0.96 um."
        }
        scsparefab__decap_8 {
            "Supply decoupling capacitor"
            "It is an nfet with its gate on VPWR and a pfet with its gate on VGND, each with L = 2.44 um and two contacts on its gate."
        }
        scsparefab__diode_2 {
            "Antenna diode"
            "An n+ diffusion of 0.63 x 0.735 um in the substrate is the cathode on DIODE, and the substrate (VNB) is the anode."
        }
    }

    # Cells whose Liberty leakage is a bench's supply current, which holds
    # the n-well junction already
    variable junction_in_liberty {
        scsparefab__decap_4 decap4
        scsparefab__decap_8 decap8
    }

    # The diode cell, whose Liberty leakage is its bench's current into DIODE
    # and whose page shows the kit's diode on the same bench
    variable diode_cell scsparefab__diode_2

    # Rows of the tie cell's Drive table: words and unit
    variable drive_cell scsparefab__tiehilo_1
    variable drive_figures {
        hi_v_1ua {"HI at 1 uA load" V}
        hi_v_10ua {"HI at 10 uA load" V}
        hi_v_100ua {"HI at 100 uA load" V}
        lo_mv_1ua {"LO at 1 uA load" mV}
        lo_mv_10ua {"LO at 10 uA load" mV}
        lo_mv_100ua {"LO at 100 uA load" mV}
        hi_load_10pct_ua {"load at which HI is 10 % from VPWR" uA}
        lo_load_10pct_ua {"load at which LO is 10 % from VGND" uA}
        hi_powerup_vpwr_v {"VPWR at which HI comes within 10 % on power-up" V}
        lo_powerup_vpwr_v {"VPWR at which LO comes within 10 % on power-up" V}
    }

    # Drive figures with a DC level, and a settle time where they differ
    variable drive_settling {
        hi_v_1ua hi_v_10ua hi_v_100ua lo_mv_1ua lo_mv_10ua lo_mv_100ua
        hi_load_10pct_ua lo_load_10pct_ua
    }

    # Words for the Liberty pin kinds
    variable pin_kinds {
        input input
        output output
        primary_power power
        primary_ground ground
        nwell "n-well bias"
        pwell "p-well bias"
    }

    # Tables read from each arc, with the column heading of each
    variable tables {
        cell_rise "rise delay"
        cell_fall "fall delay"
        rise_transition "rise transition"
        fall_transition "fall transition"
    }

    # Library thresholds that must agree between our Liberty and the kit's
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
}

proc datasheet::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $what $path"
    }
    return [char::read_file $path]
}

# Number formats
proc datasheet::fixed {value digits} {
    set text [format %.${digits}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# Significant digits in plain decimals, down to 1e-4 for three digits
proc datasheet::significant {value {digits 3}} {
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, $digits - 1 - $exponent)}]
    if {$decimals > $digits + 3} {
        return [format %.[expr {$digits - 1}]e $value]
    }
    return [format %.${decimals}f $value]
}

# Liberty function in words, as "!(A & B)"
proc datasheet::function_text {function} {
    set text [string map {" " ""} $function]
    return [string map {& " & " | " | " ^ " ^ "} $text]
}

# Liberty access

proc datasheet::required {body name where} {
    foreach item $body {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "$where has no $name"
}

proc datasheet::number {body name where} {
    set value [datasheet::required $body $name $where]
    if {![char::is_number $value]} {
        error "$where: $name is \"$value\", not a number"
    }
    return $value
}

# Scale to pW of the library's leakage unit
proc datasheet::leakage_scale {library where} {
    set unit [datasheet::required $library leakage_power_unit $where]
    switch -- $unit {
        1nW {return 1000.0}
        1pW {return 1.0}
        default {error "$where: leakage_power_unit \"$unit\" is not 1nW or 1pW"}
    }
}

proc datasheet::capacitance_scale {library where} {
    foreach item $library {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq "capacitive_load_unit"} {
            lassign [lindex $item 2] amount unit
            if {[char::is_number $amount] && [string tolower $unit] eq "pf"} {
                return [expr {$amount * 1000.0}]
            }
            error "$where: capacitive_load_unit ([join [lindex $item 2] {, }]) is not in pF"
        }
    }
    error "$where has no capacitive_load_unit"
}

proc datasheet::time_scale {library where} {
    set unit [datasheet::required $library time_unit $where]
    if {$unit ne "1ns"} {
        error "$where: time_unit \"$unit\" is not 1ns"
    }
    return 1000.0
}

# Table templates whose first index is the input transition and the second
# the output load
proc datasheet::templates {library where} {
    set templates [dict create]
    foreach {arguments body} [char::liberty_groups $library lu_table_template] {
        set first [string trim [char::liberty_attribute $body variable_1] \"]
        set second [string trim [char::liberty_attribute $body variable_2] \"]
        dict set templates [lindex $arguments 0] \
            [expr {$first eq "input_net_transition" && $second eq "total_output_net_capacitance"}]
    }
    return $templates
}

# One library: its units, thresholds and cells
proc datasheet::library {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read Liberty $path"
    }
    set library [char::read_liberty $path]
    set body [lindex $library 2]
    set thresholds [dict create]
    foreach name $datasheet::thresholds {
        dict set thresholds $name [datasheet::number $body $name $path]
    }
    return [dict create path $path body $body \
        leakage [datasheet::leakage_scale $body $path] \
        capacitance [datasheet::capacitance_scale $body $path] \
        time [datasheet::time_scale $body $path] \
        templates [datasheet::templates $body $path] \
        thresholds $thresholds]
}

# Figures of one cell in one library
# Returns a dict: area, leakage (pW), states (when -> pW), pins (name ->
# kind, capacitance in fF or ""), functions (output -> function) and
# arcs ("INPUT OUTPUT" -> table -> ps).
proc datasheet::cell_figures {library cell slew load} {
    set path [dict get $library path]
    set where "$path: $cell"
    set body ""
    foreach {arguments found} [char::liberty_groups [dict get $library body] cell] {
        if {[lindex $arguments 0] eq $cell} {
            if {$body ne ""} {
                error "$path holds cell $cell twice"
            }
            set body $found
        }
    }
    if {$body eq ""} {
        error "$path has no cell $cell"
    }

    set scale [dict get $library leakage]
    set figures [dict create \
        area [datasheet::number $body area $where] \
        leakage [expr {[datasheet::number $body cell_leakage_power $where] * $scale}] \
        states {} pins {} functions {} arcs {}]

    foreach {-> group} [char::liberty_groups $body leakage_power] {
        set when [datasheet::required $group when "$where, a leakage_power group"]
        set value [datasheet::number $group value "$where, leakage when $when"]
        dict set figures states $when [expr {$value * $scale}]
    }

    foreach {arguments group} [char::liberty_groups $body pg_pin] {
        set name [lindex $arguments 0]
        dict set figures pins $name [list kind [datasheet::required $group pg_type "$where/$name"] \
            capacitance ""]
    }

    foreach {arguments group} [char::liberty_groups $body pin] {
        set name [lindex $arguments 0]
        set direction [datasheet::required $group direction "$where/$name"]
        set capacitance ""
        if {$direction eq "input"} {
            set capacitance [expr {[datasheet::number $group capacitance "$where/$name"]
                * [dict get $library capacitance]}]
        }
        dict set figures pins $name [list kind $direction capacitance $capacitance]
        if {$direction eq "output"} {
            dict set figures functions $name [datasheet::required $group function "$where/$name"]
        }

        foreach {-> timing} [char::liberty_groups $group timing] {
            set input [datasheet::required $timing related_pin "$where/$name, a timing group"]
            set arc [list $input $name]
            if {[dict exists $figures arcs $arc]} {
                error "$where: more than one timing group from $input to $name"
            }
            dict set figures arcs $arc [datasheet::arc $library $timing "$where, $input to $name" \
                $slew $load]
        }
    }

    dict for {arc tables} [dict get $figures arcs] {
        set input [lindex $arc 0]
        if {![dict exists $figures pins $input]
                || [dict get $figures pins $input kind] ne "input"} {
            error "$where: arc from $input, which is no input pin"
        }
    }

    # Logic outputs need an arc from every input of their function
    # A constant output such as a tie cell's names no pin, so it needs no arc.
    dict for {output function} [dict get $figures functions] {
        foreach name [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]] {
            if {![dict exists $figures pins $name] || [dict get $figures pins $name kind] ne "input"} {
                error "$where: the function of $output names $name, which is no input pin"
            }
            if {![dict exists $figures arcs [list $name $output]]} {
                error "$where: $output is a function of $name, but no timing group runs from $name to $output"
            }
        }
    }
    return $figures
}

# The four tables of one arc at the point, in ps
proc datasheet::arc {library timing where slew load} {
    set values [dict create]
    foreach table [dict keys $datasheet::tables] {
        set found [char::liberty_groups $timing $table]
        if {[llength $found] != 2} {
            error "$where has no single $table table"
        }
        set template [lindex $found 0 0]
        set templates [dict get $library templates]
        if {![dict exists $templates $template]} {
            error "$where: $table uses template \"$template\", which the library does not define"
        }
        if {![dict get $templates $template]} {
            error "$where: $table template \"$template\" is not input transition by output load"
        }
        set parsed [char::liberty_table [lindex $found 1] "$where, $table"]
        set value [char::interpolate $parsed $slew $load "$where, $table"]
        dict set values $table [expr {$value * [dict get $library time]}]
        dict set values ${table}_entry [expr {[lsearch -exact -real [dict get $parsed index_1] $slew] >= 0
            && [lsearch -exact -real [dict get $parsed index_2] $load] >= 0}]
    }
    return $values
}

# LEF macro of a cell: size, site, class and pins with their layers
proc datasheet::lef {path cell} {
    set text [datasheet::read_text $path LEF]
    set inside 0
    set macro [dict create pins {}]
    set pin ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {[^\s;]+} $line]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq "MACRO" && [lindex $words 1] eq $cell} {
                set inside 1
            }
            continue
        }
        switch -- $first {
            SIZE {
                if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]
                        || ![char::is_number $width] || ![char::is_number $height]} {
                    error "$path:$number: cannot read this SIZE line: [string trim $line]"
                }
                dict set macro width $width
                dict set macro height $height
            }
            CLASS {
                if {$pin eq ""} {
                    dict set macro class [lrange $words 1 end]
                }
            }
            SITE {
                dict set macro site [lindex $words 1]
            }
            PIN {
                set pin [lindex $words 1]
                dict set macro pins $pin {}
            }
            LAYER {
                if {$pin ne ""} {
                    set layers [dict get $macro pins $pin]
                    if {[lindex $words 1] ni $layers} {
                        dict set macro pins $pin [linsert $layers end [lindex $words 1]]
                    }
                }
            }
            END {
                if {[lindex $words 1] eq $cell} {
                    break
                }
                if {$pin ne "" && [lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    if {!$inside} {
        error "$path has no MACRO $cell"
    }
    foreach key {width class site} {
        if {![dict exists $macro $key]} {
            error "$path: MACRO $cell has no [expr {$key eq "width" ? "SIZE" : [string toupper $key]}]"
        }
    }
    dict for {name layers} [dict get $macro pins] {
        if {[llength $layers] == 0} {
            error "$path: pin $name of $cell has no LAYER"
        }
    }
    return $macro
}

# Devices of a CDL subcircuit, as a list of {name model w l}, or
# {name model area perimeter} for a diode
proc datasheet::cdl {path cell} {
    set text [datasheet::read_text $path CDL]

    # Continuation lines joined, each line keeping its first line's number
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
        } else {
            lappend joined [list $number $line]
        }
    }

    set devices {}
    set inside 0
    set ended 0
    foreach item $joined {
        lassign $item number line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$inside} {
                set ended 1
                break
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![string match x* $first]} {
            error "$path:$number: cannot read this line: [string trim $line]"
        }
        set parameters [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                set model $word
            }
        }
        if {[regexp {^sky130_fd_pr__([a-z]fet_\w+)$} $model -> type]} {
            set keys {w l}
        } elseif {[regexp {^sky130_fd_pr__(diode_\w+)$} $model -> type]} {
            set keys {area perim}
        } else {
            error "$path:$number: [lindex $words 0] is no sky130_fd_pr MOSFET or diode: $model"
        }
        foreach key $keys {
            if {![dict exists $parameters $key] || ![char::is_number [dict get $parameters $key]]} {
                error "$path:$number: [lindex $words 0] has no numeric $key"
            }
        }
        lappend devices [list [lindex $words 0] $type {*}[lmap key $keys {dict get $parameters $key}]]
    }
    if {!$inside} {
        error "$path has no subcircuit $cell"
    }
    if {!$ended} {
        error "$path: subcircuit $cell has no .ends"
    }
    return $devices
}

# Bench figures
# The committed file holds one line per spec row and corner, read from
# sign-off's spec/values.csv, with the row's cell, unit and limit taken from
# the limits file. Values keep four significant digits.

# Spec rows of the limits file, as name -> cell, unit and limit
proc datasheet::spec_rows {limits} {
    set text [datasheet::read_text $limits "limits file"]
    set rows [dict create]
    set row ""
    set number 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {[string index $line 0] eq "\["} {
            if {$row ne ""} {
                set rows [datasheet::add_spec_row $rows $row $limits]
            }
            set row [expr {$line eq {[[spec]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$row eq ""} {
            continue
        }
        if {[regexp {^(name|cell|unit)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set row $key $value
        } elseif {[regexp {^(min|max)\s*=\s*(\S+)$} $line -> key value]} {
            if {![char::is_number $value]} {
                error "$limits:$number: $key is \"$value\", not a number"
            }
            dict set row $key $value
        }
    }
    return $rows
}

proc datasheet::add_spec_row {rows row limits} {
    foreach key {name cell unit} {
        if {![dict exists $row $key]} {
            error "$limits:[dict get $row line]: spec row has no $key"
        }
    }
    set bounds {}
    if {[dict exists $row min]} {
        lappend bounds "min=[dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend bounds "max=[dict get $row max]"
    }
    if {[llength $bounds] == 0} {
        error "$limits:[dict get $row line]: spec row [dict get $row name] has no min or max"
    }
    dict set rows [dict get $row name] [list cell [dict get $row cell] unit [dict get $row unit] \
        limit [join $bounds ,]]
    return $rows
}

# Figures of sign-off's values.csv, as a list of {row corner value unit}
proc datasheet::spec_values {path} {
    set text [datasheet::read_text $path "spec values"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: first line is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: cannot read this line: $line"
        }
        lassign $fields row corner value unit netlist
        if {![char::is_number $value]} {
            error "$path:$number: $row has value \"$value\", not a number"
        }
        if {$netlist ne "layout"} {
            error "$path:$number: $row is from the $netlist netlist, not the layout"
        }
        lappend values [list $row $corner $value $unit]
    }
    if {[llength $values] == 0} {
        error "$path holds no figures"
    }
    return $values
}

# Lines of the bench figures file below its heading
proc datasheet::bench_lines {values limits} {
    set rows [datasheet::spec_rows $limits]
    set lines {}
    foreach figure [datasheet::spec_values $values] {
        lassign $figure name corner value unit
        if {![dict exists $rows $name]} {
            error "$values: row $name is not in $limits"
        }
        set row [dict get $rows $name]
        if {$unit ne [dict get $row unit]} {
            error "$values: row $name is in $unit, but $limits gives [dict get $row unit]"
        }
        lappend lines [join [list $name [dict get $row cell] $corner \
            [datasheet::significant $value 4] $unit [dict get $row limit]] " "]
    }
    return $lines
}

proc datasheet::bench_main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh scripts/datasheet.tcl bench VALUES LIMITS COMMIT OUTPUT"
    }
    lassign $arguments values limits commit output
    if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
        error "\"$commit\" is not a commit id"
    }
    set lines [datasheet::bench_lines $values $limits]
    set heading [list \
        "# Generated by $datasheet::generator bench from sign-off's spec/values.csv and the limits file; do not edit" \
        "# run: signoff run signoff/scsparefab.toml at commit $commit" \
        "row cell corner value unit limit"]
    char::write_file $output [join [concat $heading $lines] \n]\n
    puts "datasheet: [llength $lines] bench figures written to $output"
}

# The committed bench figures against the figures of a fresh run
# Only the run line is left out, because it names the commit of the run.
proc datasheet::check_bench_main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh scripts/datasheet.tcl check-bench COMMITTED VALUES LIMITS"
    }
    lassign $arguments committed values limits
    datasheet::bench_figures $committed
    set old [lrange [split [string trimright [char::read_file $committed] \n] \n] 3 end]
    set new [datasheet::bench_lines $values $limits]
    set differ 0
    foreach line [lsort -unique [concat $old $new]] {
        if {$line ni $new} {
            puts "datasheet: error: $committed has \"$line\", which the run does not give"
            incr differ
        } elseif {$line ni $old} {
            puts "datasheet: error: the run gives \"$line\", which $committed lacks"
            incr differ
        }
    }
    if {$differ == 0 && $old ne $new} {
        puts "datasheet: error: $committed holds the run's figures in another order"
        incr differ
    }
    puts "datasheet: [llength $old] bench figures committed, [llength $new] from $values,\
        [expr {$differ == 0 ? "equal" : "$differ differ"}]"
    return [expr {$differ == 0}]
}

# Bench lines of the committed file, as a list of dicts, and the run line
proc datasheet::bench_figures {path} {
    set text [datasheet::read_text $path "bench figures"]
    set lines [split [string trimright $text \n] \n]
    if {![string match "# Generated by $datasheet::generator bench *" [lindex $lines 0]]} {
        error "$path: first line does not name its generator"
    }
    if {![regexp {^# run: (.+)$} [lindex $lines 1] -> run]} {
        error "$path: second line does not name the run"
    }
    if {[lindex $lines 2] ne "row cell corner value unit limit"} {
        error "$path: third line is not the heading"
    }
    set figures {}
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6 || ![char::is_number [lindex $words 3]]} {
            error "$path:$number: cannot read this line: $line"
        }
        lappend figures [dict create row [lindex $words 0] cell [lindex $words 1] \
            corner [lindex $words 2] value [lindex $words 3] unit [lindex $words 4] \
            limit [lindex $words 5]]
    }
    return [list $run $figures]
}

# Limit of a bench line in words, as "at least 11.8"
proc datasheet::limit_words {limit} {
    set words {}
    foreach bound [split $limit ,] {
        if {![regexp {^(min|max)=(\S+)$} $bound -> key value]} {
            error "cannot read the limit $limit"
        }
        lappend words [expr {$key eq "min" ? "at least $value" : "at most $value"}]
    }
    return [join $words " and "]
}

# N-well junction figures of the cells, as cell -> "" for a cell without
# n-well, or area, perimeter and currents (corner -> fA), the run line, and
# the cells whose rows are missing, as cell -> reason
proc datasheet::junction_figures {path cells corners} {
    lassign [junction::read_figures $path] run rows
    set figures [dict create]
    foreach row $rows {
        lassign $row cell area perimeter corner current
        if {$area eq "none"} {
            dict set figures $cell ""
        } else {
            dict set figures $cell area $area
            dict set figures $cell perimeter $perimeter
            dict set figures $cell currents $corner $current
        }
    }
    set lacking [dict create]
    foreach cell $cells {
        if {![dict exists $figures $cell]} {
            dict set lacking $cell "$path has no n-well figures of $cell"
            continue
        }
        if {[dict get $figures $cell] eq ""} {
            continue
        }
        foreach corner $corners {
            if {![dict exists $figures $cell currents $corner]} {
                dict set lacking $cell "$path has no n-well current of $cell at $corner"
                break
            }
        }
    }
    return [list $run $figures $lacking]
}

# Lines of the leakage section on the n-well junction
proc datasheet::junction_lines {cell inputs} {
    set corners [dict get $inputs corners]
    set figures [dict get $inputs junction]
    if {$figures eq ""} {
        return [list "The cell has no n-well, so it has no n-well junction." ""]
    }
    set words "The table below gives the reverse current of the drawn n-well's junction to the substrate\
        ([dict get $figures area] um2 with a perimeter of [dict get $figures perimeter] um) at VPWR,\
        from ngspice runs of the kit's n-well diode card by [dict get $inputs junction_run]."
    if {[dict exists $datasheet::junction_in_liberty $cell]} {
        append words " Our Liberty leakage of this cell is the supply current of the\
            [dict get $datasheet::junction_in_liberty $cell] bench, which holds this junction already,\
            so the junction must not be added to it a second time."
    } elseif {$cell eq $datasheet::diode_cell} {
        append words " Our Liberty leakage of this cell is the diode's current into DIODE alone, and the\
            n-well junction draws on VPWR beside it."
    } else {
        append words " Our Liberty leaves the junction out because sign-off re-simulates every Liberty\
            leakage figure on the extracted netlist, which has no n-well junction, and allows a factor of\
            1.35 between the two, which adding the junction would exceed at ss in aoi21_1 and nand2_1."
    }
    set current [list "n-well junction current (fA)"]
    set power [list "n-well junction power at VPWR (pW)"]
    foreach corner $corners {
        set value [dict get $figures currents $corner]
        lappend current $value
        lappend power [datasheet::significant [expr {$value * [dict get $inputs supplies $corner] * 1e-3}]]
    }
    return [list $words "" [datasheet::table [list figure {*}$corners] [list $current $power]] ""]
}

# Tie drive figures of our tie cell and the kit's, as the run line and
# figure -> cell -> corner -> {value dc settle}. dc and settle are - where
# there are none, and settle is otherwise a time in us or "not settled in N ms".
proc datasheet::drive_figures {path corners} {
    set text [datasheet::read_text $path "tie drive figures"]
    set lines [split [string trimright $text \n] \n]
    if {![string match "# *" [lindex $lines 0]]} {
        error "$path: first line is no comment naming the file's source"
    }
    if {![regexp {^# run: (.+)$} [lindex $lines 1] -> run]} {
        error "$path: second line does not name the run"
    }
    if {[lindex $lines 2] ne "figure cell corner value dc unit settle"} {
        error "$path: third line is not \"figure cell corner value dc unit settle\""
    }
    set cells [list $datasheet::drive_cell [lindex [dict get $datasheet::kit_cells $datasheet::drive_cell] 0]]
    set values [dict create]
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        if {![regexp {^(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S.*)$} $line -> figure cell corner value dc unit settle]
                || ![char::is_number $value]} {
            error "$path:$number: cannot read this line: $line"
        }
        if {![dict exists $datasheet::drive_figures $figure]} {
            error "$path:$number: unknown figure $figure"
        }
        if {$figure in $datasheet::drive_settling} {
            if {![char::is_number $dc]} {
                error "$path:$number: the DC level of $figure is $dc, not a number"
            }
            if {$settle ne "-" && ![regexp {^not settled in [0-9.]+ ms$} $settle]
                    && !([regexp {^(\S+) us$} $settle -> time] && [char::is_number $time] && $time >= 0)} {
                error "$path:$number: the settle time of $figure is \"$settle\", neither -, a time in us nor \"not settled in N ms\""
            }
        } elseif {$dc ne "-" || $settle ne "-"} {
            error "$path:$number: $figure has no DC level or settle time, so both are -"
        }
        if {$cell ni $cells} {
            error "$path:$number: $cell is neither [join $cells { nor }]"
        }
        if {$corner ni $corners} {
            error "$path:$number: corner $corner is not one of [join $corners {, }]"
        }
        if {$unit ne [lindex [dict get $datasheet::drive_figures $figure] 1]} {
            error "$path:$number: $figure is in $unit, not [lindex [dict get $datasheet::drive_figures $figure] 1]"
        }
        if {[dict exists $values $figure $cell $corner]} {
            error "$path:$number: $figure of $cell at $corner is given twice"
        }
        dict set values $figure $cell $corner [list $value $dc $settle]
    }
    foreach figure [dict keys $datasheet::drive_figures] {
        foreach cell $cells {
            foreach corner $corners {
                if {![dict exists $values $figure $cell $corner]} {
                    error "$path has no $figure of $cell at $corner"
                }
            }
        }
    }
    return [list $run $values]
}

proc datasheet::drive_lines {inputs} {
    lassign [dict get $inputs drive] run values
    set corners [dict get $inputs corners]
    set kit_cell [dict get $inputs kit_cell]
    set short [regsub {^sky130_fd_sc_hd__} $kit_cell ""]
    set cells [list $datasheet::drive_cell $kit_cell]
    set rows {}
    set levels {}
    dict for {figure about} $datasheet::drive_figures {
        lassign $about words unit
        set row [list "$words ($unit)"]
        set level [list "$words, DC ($unit)"]
        foreach cell $cells {
            foreach corner $corners {
                lassign [dict get $values $figure $cell $corner] value dc settle
                lappend row $value
                if {$settle eq "-"} {
                    lappend level $dc
                } else {
                    lappend level "$dc ($settle)"
                }
            }
        }
        lappend rows $row
        if {$figure in $datasheet::drive_settling} {
            lappend levels $level
        }
    }
    set headings [list figure {*}[lmap corner $corners {string cat "ours, " $corner}] \
        {*}[lmap corner $corners {string cat "$short, " $corner}]]
    return [list Drive ----- "" \
        "HI and LO of our cell and of the kit's $kit_cell under a load current and while VPWR ramps up from 0 V\
        in 1 us, from $run. Every load current is connected from the start of the ramp, and each level is\
        read 2 us after the ramp. A load row gives the current that moves the output 10 % of VPWR from its\
        rail, as the load grows tenfold every 50 ns from 1 uA after that reading. A power-up row gives the\
        VPWR at which the output last comes within 10 % of VPWR of its rail during the ramp, and 0 V means\
        that it never left that band." "" \
        [datasheet::table $headings $rows] "" \
        "The DC figures below come from operating points with VPWR held at its final value, where a load\
        row gives the load that moves the output 10 % at DC. Our cell's diode-held gates reach their DC\
        levels only slowly after power-up. So where a reading above differs from its DC figure by more\
        than 1 %, the time in brackets is when the output last comes within 1 % of its DC level, counted\
        from the start of the ramp in a longer run with the same load connected from the start (for a load\
        row, the DC load as a fixed load). \"not settled\" means that the output was still outside at the\
        end of that run." "" \
        [datasheet::table $headings $levels] ""]
}

# Page writing

proc datasheet::table {headings rows {title ""}} {
    set lines [list ".. list-table::[expr {$title eq "" ? "" : " $title"}]" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $headings] {
        set first 1
        foreach field $row {
            set mark [expr {$first ? "*" : " "}]
            lappend lines [string trimright "   $mark - $field"]
            set first 0
        }
    }
    return [join $lines \n]
}

proc datasheet::literal {text} {
    return "``$text``"
}

# Capacitance at each corner of one pin, or "" for a pin without one
proc datasheet::pin_capacitance {figures corners pin} {
    set values {}
    foreach corner $corners {
        if {![dict exists $figures $corner pins $pin]} {
            return ""
        }
        set capacitance [dict get $figures $corner pins $pin capacitance]
        if {$capacitance eq ""} {
            return ""
        }
        lappend values [datasheet::fixed $capacitance 2]
    }
    return [join $values " / "]
}

# Opening words of a cell: its kind and the function of each output
proc datasheet::opening {cell figures separator} {
    lassign [dict get $datasheet::designs $cell] kind
    set functions {}
    dict for {output function} [dict get $figures functions] {
        lappend functions "$output = [datasheet::function_text $function]"
    }
    if {[llength $functions] == 0} {
        return $kind
    }
    return "$kind, [join $functions $separator]"
}

proc datasheet::page {cell inputs} {
    set corners [dict get $inputs corners]
    set ours [dict get $inputs ours]
    set kit [dict get $inputs kit]
    set kit_cell [dict get $inputs kit_cell]
    set macro [dict get $inputs macro]
    set kit_macro [dict get $inputs kit_macro]
    set devices [dict get $inputs devices]
    set typical [lindex $corners 0]
    set pins [dict get $ours $typical pins]

    # Pins agree between the corners and the LEF
    foreach corner $corners {
        if {[lsort [dict keys [dict get $ours $corner pins]]] ne [lsort [dict keys $pins]]} {
            error "$cell: the Liberty of $corner has other pins than that of $typical"
        }
    }
    if {[lsort [dict keys $pins]] ne [lsort [dict keys [dict get $macro pins]]]} {
        error "$cell: Liberty pins {[lsort [dict keys $pins]]} differ from LEF pins\
            {[lsort [dict keys [dict get $macro pins]]]}"
    }

    # Design
    set about [lindex [dict get $datasheet::designs $cell] 1]
    set lines [list \
        ".. Generated by $datasheet::generator from lib/, lef/, cells/, the kit's sky130_fd_sc_hd Liberty and LEF, and doc/datasheets/bench_figures.txt, nwell_junction.txt, tie_drive.txt and diode_figures.txt; do not edit." \
        "" $cell [string repeat = [string length $cell]] "" \
        "[datasheet::opening $cell [dict get $ours $typical] { and }]. $about The kit cell beside it is $kit_cell." ""]

    # Pins
    set rows {}
    foreach pin [datasheet::pin_order $pins] {
        set kind [dict get $datasheet::pin_kinds [dict get $pins $pin kind]]
        if {$kit ne "" && $kind eq "input" && ![dict exists $kit $typical pins $pin]} {
            error "$cell: $kit_cell has no pin $pin"
        }
        lappend rows [list $pin $kind [join [dict get $macro pins $pin] ", "] \
            [datasheet::pin_capacitance $ours $corners $pin] \
            [datasheet::pin_capacitance $kit $corners $pin]]
    }
    set corner_names [join $corners " / "]
    lappend lines Pins ---- "" [datasheet::table \
        [list pin direction layer "capacitance $corner_names (fF)" "kit, $corner_names (fF)"] $rows] ""

    # Size
    set sites [expr {[dict get $macro width] / $datasheet::site_width}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "$cell: width [dict get $macro width] um is not a whole number of sites"
    }
    set kit_sites [expr {round([dict get $kit_macro width] / $datasheet::site_width)}]
    if {$kit eq ""} {
        set kit_area [expr {[dict get $kit_macro width] * [dict get $kit_macro height]}]
    } else {
        set kit_area [dict get $kit $typical area]
    }
    set rows [list \
        [list "width x height (um)" \
            "[datasheet::fixed [dict get $macro width] 3] x [datasheet::fixed [dict get $macro height] 3]" \
            "[datasheet::fixed [dict get $kit_macro width] 3] x [datasheet::fixed [dict get $kit_macro height] 3]"] \
        [list sites [expr {round($sites)}] $kit_sites] \
        [list "area (um2)" [datasheet::fixed [dict get $ours $typical area] 4] \
            [datasheet::fixed $kit_area 4]] \
        [list site [dict get $macro site] [dict get $kit_macro site]] \
        [list "LEF class" [dict get $macro class] [dict get $kit_macro class]]]
    lappend lines Size ---- "" [datasheet::table [list figure $cell $kit_cell] $rows] ""

    # Timing
    lappend lines Timing ------ ""
    set arcs [dict keys [dict get $ours $typical arcs]]
    if {[llength $arcs] == 0} {
        lappend lines "The cell has no timing arcs." ""
    } else {
        if {$kit eq ""} {
            error "$cell has timing arcs, but the kit's Liberty has no $kit_cell"
        }
        lappend lines [datasheet::timing_words $ours $corners] ""
        foreach corner $corners {
            set rows {}
            foreach arc $arcs {
                lassign $arc input output
                foreach {who figures name} [list ours $ours $cell kit $kit $kit_cell] {
                    if {![dict exists $figures $corner arcs $arc]} {
                        error "$cell: $name has no arc from $input to $output at $corner"
                    }
                    set row [list [expr {$who eq "ours" ? "$input to $output" : ""}] $who]
                    foreach table [dict keys $datasheet::tables] {
                        lappend row [datasheet::fixed [dict get $figures $corner arcs $arc $table] 1]
                    }
                    lappend rows $row
                }
            }
            set headings [lmap heading [dict values $datasheet::tables] {string cat $heading " (ps)"}]
            lappend lines [datasheet::table [list arc cell {*}$headings] $rows $corner] ""
        }
    }

    # Leakage
    set rows {}
    foreach state [dict keys [dict get $ours $typical states]] {
        set row [list "when [datasheet::literal $state]"]
        foreach corner $corners {
            if {![dict exists $ours $corner states $state]} {
                error "$cell: the Liberty of $corner has no leakage when $state"
            }
            lappend row [datasheet::significant [dict get $ours $corner states $state]]
        }
        lappend rows $row
    }
    set row [list "``cell_leakage_power``"]
    foreach corner $corners {
        lappend row [datasheet::significant [dict get $ours $corner leakage]]
    }
    lappend rows $row
    set words "Our figures are those of our Liberty, whose leakage the characteriser takes from ngspice runs on the extracted netlist."
    if {$cell eq $datasheet::diode_cell} {
        set words "Our figure is that of our Liberty, which the characteriser takes from the diode bench on the\
            extracted netlist: the reverse current with DIODE at VPWR, times VPWR. With DIODE low the diode has\
            no bias and passes no current, so the figure holds for DIODE high."
    }
    if {$kit eq ""} {
        append words " The kit's Liberty has no $kit_cell."
    } else {
        set row [list "kit, ``cell_leakage_power``"]
        foreach corner $corners {
            lappend row [datasheet::significant [dict get $kit $corner leakage]]
        }
        lappend rows $row
        append words " The kit's Liberty leakage at ss is about 1000 times what the kit's own SPICE models\
            give (design review R16), so its ss figure cannot be set against ours."
    }
    lappend lines Leakage ------- "" $words "" \
        [datasheet::table [list state {*}[lmap corner $corners {string cat $corner " (pW)"}]] $rows] "" \
        {*}[datasheet::junction_lines $cell $inputs]

    # Tie drive
    if {$cell eq $datasheet::drive_cell} {
        lappend lines {*}[datasheet::drive_lines $inputs]
    }

    # Bench figures
    set bench {}
    foreach figure [dict get $inputs bench] {
        if {[dict get $figure cell] eq $cell} {
            lappend bench $figure
        }
    }
    if {[llength $bench] > 0} {
        lappend lines "Bench figures" "-------------" "" \
            "These are sign-off's spec rows of the cell, from [dict get $inputs run]." "" \
            [datasheet::bench_table $cell $bench $corners] ""
    }
    if {$cell eq $datasheet::diode_cell} {
        lappend lines {*}[datasheet::diode_lines $inputs]
    }

    # Devices
    # A diode's two figures are its area and perimeter in place of W and L.
    lappend lines Devices ------- ""
    set transistors [lsearch -all -inline -not -glob -index 1 $devices diode_*]
    set diodes [lsearch -all -inline -glob -index 1 $devices diode_*]
    if {[llength $devices] == 0} {
        lappend lines "The cell holds no transistors."
    }
    foreach {kind found headings} [list transistor $transistors {device "W (um)" "L (um)" count instances} \
            diode $diodes {device "area (um2)" "perimeter (um)" count instances}] {
        if {[llength $found] == 0} {
            continue
        }
        set groups [dict create]
        foreach device $found {
            lassign $device name type first second
            dict lappend groups [list $type $first $second] $name
        }
        set rows {}
        dict for {key names} $groups {
            lassign $key type first second
            lappend rows [list [datasheet::literal $type] $first $second [llength $names] [join $names ", "]]
        }
        set count [llength $found]
        if {[lindex $lines end] ne ""} {
            lappend lines ""
        }
        lappend lines "The CDL holds $count $kind[expr {$count == 1 ? "" : "s"}]." "" \
            [datasheet::table $headings $rows]
    }
    return [join $lines \n]\n
}

# The kit's diode on our diode bench
# Our own figure is the spec row's above, read at full precision.
proc datasheet::diode_lines {inputs} {
    lassign [dict get $inputs diode] run values
    set corners [dict get $inputs corners]
    set kit_cell [dict get $inputs kit_cell]
    set row [list $kit_cell]
    foreach corner $corners {
        lappend row [dict get $values [list leak_fa $kit_cell $corner]]
    }
    return [list "The kit's $kit_cell on the same bench gives the reverse current below, from $run." "" \
        [datasheet::table [list "reverse current with DIODE at VPWR (fA)" {*}$corners] [list $row]] ""]
}

# Signal pins first, in Liberty order, then the supplies
proc datasheet::pin_order {pins} {
    set order {}
    foreach kinds {input output {primary_power primary_ground nwell pwell}} {
        dict for {pin figures} $pins {
            if {[dict get $figures kind] in $kinds} {
                lappend order $pin
            }
        }
    }
    if {[llength $order] != [dict size $pins]} {
        set unknown {}
        dict for {pin figures} $pins {
            if {$pin ni $order} {
                lappend unknown "$pin ([dict get $figures kind])"
            }
        }
        error "pins of unknown kind: [join $unknown {, }]"
    }
    return $order
}

# Words on the timing point, the thresholds and the edges
proc datasheet::timing_words {ours corners} {
    set entry 1
    foreach corner $corners {
        dict for {arc tables} [dict get $ours $corner arcs] {
            foreach table [dict keys $datasheet::tables] {
                set entry [expr {$entry && [dict get $tables ${table}_entry]}]
            }
        }
    }
    set thresholds [dict get $ours thresholds]
    set words "Figures are read at an input transition of $datasheet::slew ns and a load of\
        [datasheet::fixed [expr {$datasheet::load * 1000}] 0] fF."
    if {$entry} {
        append words " That point is an entry of our tables, and the kit's tables are interpolated bilinearly there."
    } else {
        append words " Our tables and the kit's are interpolated bilinearly there."
    }
    append words " Delay runs from [dict get $thresholds input_threshold_pct_rise] % of the input to\
        [dict get $thresholds output_threshold_pct_rise] % of the output, transition is the output's\
        [dict get $thresholds slew_lower_threshold_pct_rise] to [dict get $thresholds slew_upper_threshold_pct_rise] %\
        time, and rise and fall name the output edge."
    return $words
}

proc datasheet::bench_table {cell figures corners} {
    set found [dict create]
    set names {}
    foreach figure $figures {
        set name [dict get $figure row]
        if {$name ni $names} {
            lappend names $name
        }
        set key [list $name [dict get $figure corner]]
        if {[dict exists $found $key]} {
            error "$cell: bench row $name at [dict get $figure corner] is given twice"
        }
        dict set found $key $figure
    }
    set rows {}
    foreach name $names {
        set row {}
        set first ""
        foreach corner $corners {
            if {![dict exists $found [list $name $corner]]} {
                error "$cell: bench row $name has no figure at $corner"
            }
            set figure [dict get $found [list $name $corner]]
            if {$first eq ""} {
                set first $figure
            }
            lappend row [dict get $figure value]
        }
        set label "[datasheet::literal $name] ([dict get $first unit])"
        lappend rows [list $label {*}$row [datasheet::limit_words [dict get $first limit]]]
    }
    return [datasheet::table [list row {*}$corners limit] $rows]
}

# Index of the pages
proc datasheet::index {cells summaries} {
    set rows {}
    foreach cell $cells {
        lassign [dict get $summaries $cell] opening width
        lappend rows [list "`$cell <$cell.rst>`_" $opening $width]
    }
    return [join [list \
        ".. Generated by $datasheet::generator; do not edit." \
        "" Datasheets ========== "" \
        "Each cell of the library has a page with its pins, size, timing, leakage and devices beside the matching sky130_fd_sc_hd cell. The pages are generated by ``make datasheets`` from the committed Liberty, LEF and CDL, the kit's Liberty and LEF, ``bench_figures.txt``, which holds sign-off's spec figures of the cells, ``nwell_junction.txt``, which holds the reverse current of each cell's n-well junction, ``tie_drive.txt``, which holds the tie cell's drive figures, and ``diode_figures.txt``, which holds the reverse current of our diode cell and the kit's on the diode bench." \
        "" [datasheet::table {cell function "width (um)"} $rows]] \n]\n
}

proc datasheet::pages_main {arguments} {
    set usage "usage: tclsh scripts/datasheet.tcl pages FOLDER \[--lib PATTERN\] \[--lef PATTERN\]\
        \[--cdl PATTERN\] \[--kit-lib PATTERN\] \[--kit-lef PATH\] \[--bench PATH\] \[--junction PATH\]\
        \[--tie-drive PATH\] \[--diode PATH\] \[--limits PATH\] CELL ..."
    set kit_folder ""
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set kit_folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    }
    set options [dict create \
        --lib lib/scsparefab__{corner}.lib \
        --lef lef/{cell}.lef \
        --cdl cells/{cell}/{cell}.cdl \
        --kit-lib [expr {$kit_folder eq "" ? "" : [file join $kit_folder lib sky130_fd_sc_hd__{corner}.lib]}] \
        --kit-lef [expr {$kit_folder eq "" ? "" : [file join $kit_folder lef sky130_fd_sc_hd.lef]}] \
        --bench doc/datasheets/bench_figures.txt \
        --junction doc/datasheets/nwell_junction.txt \
        --tie-drive doc/datasheets/tie_drive.txt \
        --diode doc/datasheets/diode_figures.txt \
        --limits signoff/scsparefab.limits.toml]
    lassign [char::options $arguments $options $usage] options positional
    if {[llength $positional] < 2} {
        error $usage
    }
    foreach option {--kit-lib --kit-lef} {
        if {[dict get $options $option] eq ""} {
            error "PDK_ROOT is not set and $option is not given"
        }
    }
    set folder [lindex $positional 0]
    set cells [lrange $positional 1 end]
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        error "a cell is listed twice"
    }
    foreach cell $cells {
        foreach table {kit_cells designs} {
            if {![dict exists [set datasheet::$table] $cell]} {
                error "$cell has no entry in the $table table of $datasheet::generator"
            }
        }
    }

    set supplies [dict map {name corner} [char::corners [dict get $options --limits]] {dict get $corner vdd}]
    set corners [dict keys $supplies]
    if {[llength $corners] == 0} {
        error "[dict get $options --limits] names no corner"
    }
    lassign [datasheet::bench_figures [dict get $options --bench]] run bench
    lassign [datasheet::junction_figures [dict get $options --junction] $cells $corners] \
        junction_run junction lacking
    set drive ""
    if {$datasheet::drive_cell in $cells} {
        set drive [datasheet::drive_figures [dict get $options --tie-drive] $corners]
    }
    set diode ""
    if {$datasheet::diode_cell in $cells} {
        set diode [diode_figures::read_figures [dict get $options --diode]]
    }

    # Both libraries at each corner
    set ours [dict create]
    set kit [dict create]
    foreach corner $corners {
        set path [string map [list {{corner}} $corner] [dict get $options --lib]]
        set kit_path [string map [list {{corner}} $corner] [dict get $options --kit-lib]]
        dict set ours $corner [datasheet::library $path]
        dict set kit $corner [datasheet::library $kit_path]
        foreach name $datasheet::thresholds {
            set ours_value [dict get $ours $corner thresholds $name]
            set kit_value [dict get $kit $corner thresholds $name]
            if {$ours_value != $kit_value} {
                error "$path has $name $ours_value, but $kit_path has $kit_value"
            }
        }
    }

    # A cell without its junction rows gets no page, and then the index is
    # not written either. not_built.txt names them, so that the comparison
    # leaves them to the junction check that names the missing rows.
    set not_built [file join $folder not_built.txt]
    file delete $not_built
    set summaries [dict create]
    foreach cell $cells {
        if {[dict exists $lacking $cell]} {
            puts "datasheet: $cell: no page, as [dict get $lacking $cell]"
            continue
        }
        lassign [dict get $datasheet::kit_cells $cell] kit_cell kit_views
        set inputs [dict create corners $corners supplies $supplies kit_cell $kit_cell bench $bench run $run \
            junction [dict get $junction $cell] junction_run $junction_run drive $drive diode $diode kit ""]
        set sources [list ours $cell $ours]
        if {$kit_views eq "liberty"} {
            lappend sources kit $kit_cell $kit
        }
        foreach {who name libraries} $sources {
            set figures [dict create thresholds [dict get $libraries [lindex $corners 0] thresholds]]
            foreach corner $corners {
                dict set figures $corner [datasheet::cell_figures [dict get $libraries $corner] $name \
                    $datasheet::slew $datasheet::load]
            }
            dict set inputs $who $figures
        }
        dict set inputs macro [datasheet::lef [string map [list {{cell}} $cell] [dict get $options --lef]] $cell]
        dict set inputs kit_macro [datasheet::lef [dict get $options --kit-lef] $kit_cell]
        dict set inputs devices [datasheet::cdl [string map [list {{cell}} $cell] [dict get $options --cdl]] $cell]

        set page [datasheet::page $cell $inputs]
        char::write_file [file join $folder $cell.rst] $page
        set opening [datasheet::opening $cell [dict get $inputs ours [lindex $corners 0]] ", "]
        dict set summaries $cell [list $opening [datasheet::fixed [dict get $inputs macro width] 3]]
        puts "datasheet: $cell written"
    }
    if {[dict size $lacking] > 0} {
        set lines [list "# Pages that scripts/datasheet.tcl did not build, as their inputs lack rows"]
        dict for {cell reason} $lacking {
            lappend lines "$cell.rst $reason"
        }
        lappend lines "index.rst the index needs every page"
        char::write_file $not_built [join $lines \n]\n
        puts "datasheet: [expr {[llength $cells] - [dict size $lacking]}] of [llength $cells] pages\
            written to $folder, and no index, as [dict size $lacking] lack their n-well rows"
        exit 1
    }
    char::write_file [file join $folder index.rst] [datasheet::index $cells $summaries]
    puts "datasheet: [llength $cells] of [llength $cells] pages written to $folder"
}

# Committed pages against rebuilt ones
# Every .rst file on either side must be on the other and equal to it.
proc datasheet::compare_main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/datasheet.tcl compare COMMITTED BUILT"
    }
    lassign $arguments committed built
    foreach folder [list $committed $built] {
        if {![file isdirectory $folder]} {
            error "$folder is no folder"
        }
    }
    set names [lsort -unique [lmap path [concat \
        [glob -nocomplain -directory $committed *.rst] \
        [glob -nocomplain -directory $built *.rst]] {file tail $path}]]
    if {[llength $names] == 0} {
        error "no pages in $committed or $built"
    }
    # Pages that the build named as not built for want of input rows are
    # left to the check of those rows
    set excused [dict create]
    set not_built [file join $built not_built.txt]
    if {[file exists $not_built]} {
        foreach line [lrange [split [string trimright [char::read_file $not_built] \n] \n] 1 end] {
            if {![regexp {^(\S+\.rst) (\S.*)$} $line -> name reason]} {
                error "$not_built: cannot read this line: $line"
            }
            dict set excused $name $reason
        }
    }
    set differ 0
    set left 0
    foreach name $names {
        set old [file join $committed $name]
        set new [file join $built $name]
        if {[dict exists $excused $name] && ![file exists $new]} {
            incr left
        } elseif {![file exists $old]} {
            puts "datasheet: error: $old is missing; the rebuilt page is $new"
            incr differ
        } elseif {![file exists $new]} {
            puts "datasheet: error: $old was not rebuilt; its cell may be gone from the list"
            incr differ
        } elseif {[char::read_file $old] ne [char::read_file $new]} {
            set line [datasheet::first_difference [char::read_file $old] [char::read_file $new]]
            puts "datasheet: error: $old differs from $new from line $line"
            incr differ
        }
    }
    if {$left > 0} {
        puts "datasheet: [expr {[llength $names] - $differ - $left}] of [llength $names] pages equal the\
            rebuilt ones, and $left not compared, as they were not built for want of input rows"
        return 0
    }
    puts "datasheet: [expr {[llength $names] - $differ}] of [llength $names] pages equal the rebuilt ones"
    return [expr {$differ == 0}]
}

proc datasheet::first_difference {old new} {
    set number 0
    foreach a [split $old \n] b [split $new \n] {
        incr number
        if {$a ne $b} {
            return $number
        }
    }
    return $number
}

proc datasheet::main {arguments} {
    set rest [lrange $arguments 1 end]
    switch -- [lindex $arguments 0] {
        pages {datasheet::pages_main $rest}
        bench {datasheet::bench_main $rest}
        compare {
            if {![datasheet::compare_main $rest]} {
                exit 1
            }
        }
        check-bench {
            if {![datasheet::check_bench_main $rest]} {
                exit 1
            }
        }
        default {
            error "usage: tclsh scripts/datasheet.tcl pages|bench|compare|check-bench ..."
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr "datasheet: error: $message"
        exit 1
    }
}
