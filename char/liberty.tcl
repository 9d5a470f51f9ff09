# Writes the Liberty of one corner from the characteriser's results
# tclsh char/liberty.tcl CORNER OUTPUT [--results FOLDER] [--lef FOLDER]

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval liberty {
    variable pg_types {power primary_power ground primary_ground nwell nwell pwell pwell}
}

proc liberty::number {value} {
    if {![char::is_number $value]} {
        error "'$value' is no number"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::index {values} {
    return "\"[join [lmap value $values {liberty::number $value}] {, }]\""
}

# A 7 x 7 table, refused unless every entry is a number
proc liberty::table {name template values where} {
    set rows [llength $grid::slews]
    set columns [llength $grid::loads]
    if {[llength $values] != $rows * $columns} {
        error "$where: $name has [llength $values] entries, $rows x $columns wanted"
    }
    foreach value $values {
        if {![char::is_number $value]} {
            error "$where: $name has an entry that is no number: '$value'"
        }
    }
    set lines [list "$name (\"$template\") \{" \
        "    index_1 ([liberty::index $grid::slews]);" \
        "    index_2 ([liberty::index $grid::loads]);"]
    set text {}
    for {set row 0} {$row < $rows} {incr row} {
        set entries [lrange $values [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
        lappend text "\"[join [lmap value $entries {liberty::number $value}] {, }]\""
    }
    lappend lines "    values ([join $text ", \\\n        "]);" "\}"
    return $lines
}

proc liberty::indent {lines count} {
    set pad [string repeat " " $count]
    set out {}
    foreach line $lines {
        foreach part [split $line \n] {
            lappend out "$pad$part"
        }
    }
    return $out
}

proc liberty::header {name corner} {
    set vdd [liberty::number [dict get $corner vdd]]
    set temp [liberty::number [dict get $corner temp]]
    set lines {}
    lappend lines "library (\"scsparefab__$name\") \{"
    foreach line [list \
        "technology (\"cmos\");" \
        "delay_model : \"table_lookup\";" \
        "time_unit : \"1ns\";" \
        "voltage_unit : \"1V\";" \
        "current_unit : \"1mA\";" \
        "pulling_resistance_unit : \"1kohm\";" \
        "leakage_power_unit : \"1nW\";" \
        "capacitive_load_unit (1, \"pf\");" \
        "default_cell_leakage_power : 0;" \
        "default_fanout_load : 1;" \
        "default_inout_pin_cap : 0;" \
        "default_input_pin_cap : 0;" \
        "default_output_pin_cap : 0;" \
        "default_max_transition : [liberty::number [lindex $grid::slews end]];" \
        "input_threshold_pct_rise : $grid::delay_threshold;" \
        "input_threshold_pct_fall : $grid::delay_threshold;" \
        "output_threshold_pct_rise : $grid::delay_threshold;" \
        "output_threshold_pct_fall : $grid::delay_threshold;" \
        "slew_lower_threshold_pct_rise : $grid::slew_lower;" \
        "slew_lower_threshold_pct_fall : $grid::slew_lower;" \
        "slew_upper_threshold_pct_rise : $grid::slew_upper;" \
        "slew_upper_threshold_pct_fall : $grid::slew_upper;" \
        "slew_derate_from_library : 1;" \
        "nom_process : 1;" \
        "nom_temperature : $temp;" \
        "nom_voltage : $vdd;" \
        "operating_conditions (\"$name\") \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "\}" \
        "default_operating_conditions : \"$name\";" \
        "voltage_map (\"VPWR\", $vdd);" \
        "voltage_map (\"VGND\", 0);" \
        "voltage_map (\"VPB\", $vdd);" \
        "voltage_map (\"VNB\", 0);" \
        "lu_table_template (\"delay_7x7\") \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([liberty::index $grid::slews]);" \
        "    index_2 ([liberty::index $grid::loads]);" \
        "\}" \
        "power_lut_template (\"energy_7x7\") \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([liberty::index $grid::slews]);" \
        "    index_2 ([liberty::index $grid::loads]);" \
        "\}" \
    ] {
        lappend lines "    $line"
    }
    return $lines
}

proc liberty::cell {cell result area} {
    set entry [char::entry $cell]
    set where "$cell at [dict get $result corner]"
    set lines [list "cell (\"$cell\") \{" "    area : [liberty::number $area];"]

    # Leakage
    set leakage [dict get $result leakage]
    lappend lines "    cell_leakage_power : [liberty::number [dict get $result leakage_average]];"
    # A bench's figure holds one state, with no when
    if {[llength [char::pins $cell input]] > 0} {
        dict for {when value} $leakage {
            if {$when eq ""} {
                continue
            }
            lappend lines "    leakage_power () \{" \
                "        when : \"$when\";" \
                "        value : [liberty::number $value];" \
                "    \}"
        }
    }

    # Supply and body pins
    set pins [dict get $entry pins]
    set bias [dict create]
    foreach {rail body} {power nwell ground pwell} {
        set bodies [char::pins $cell $body]
        if {[llength $bodies] == 1} {
            dict set bias $rail [lindex $bodies 0]
        }
    }
    dict for {pin kind} $pins {
        if {![dict exists $liberty::pg_types $kind]} {
            continue
        }
        lappend lines "    pg_pin (\"$pin\") \{" \
            "        pg_type : [dict get $liberty::pg_types $kind];" \
            "        voltage_name : \"$pin\";"
        if {[dict exists $bias $kind]} {
            lappend lines "        related_bias_pin : \"[dict get $bias $kind]\";"
        }
        if {$kind in {nwell pwell}} {
            lappend lines "        physical_connection : device_layer;"
        }
        lappend lines "    \}"
    }
    set related {}
    foreach {attribute kind} {related_power_pin power related_ground_pin ground} {
        set rails [char::pins $cell $kind]
        if {[llength $rails] != 1} {
            error "$where: [llength $rails] $kind pins, one wanted"
        }
        lappend related "        $attribute : \"[lindex $rails 0]\";"
    }

    # Inputs
    set capacitance [expr {[dict exists $result capacitance] ? [dict get $result capacitance] : {}}]
    foreach pin [char::pins $cell input] {
        if {![dict exists $capacitance $pin rise] || ![dict exists $capacitance $pin fall]} {
            error "$where: no capacitance for $pin"
        }
        set rise [dict get $capacitance $pin rise]
        set fall [dict get $capacitance $pin fall]
        lappend lines "    pin (\"$pin\") \{" \
            "        direction : input;" \
            "        capacitance : [liberty::number [expr {($rise + $fall) / 2.0}]];" \
            "        rise_capacitance : [liberty::number $rise];" \
            "        fall_capacitance : [liberty::number $fall];" \
            {*}$related \
            "    \}"
    }

    # Outputs
    set arcs [expr {[dict exists $result arcs] ? [dict get $result arcs] : {}}]
    foreach pin [char::pins $cell output] {
        lappend lines "    pin (\"$pin\") \{" \
            "        direction : output;" \
            "        function : \"[char::function $cell $pin]\";" \
            {*}$related
        if {[dict get $entry kind] ne "logic"} {
            if {[dict exists $entry max_capacitance $pin]} {
                lappend lines "        max_capacitance : [liberty::number [dict get $entry max_capacitance $pin]];"
            }
            lappend lines "    \}"
            continue
        }
        lappend lines "        max_capacitance : [liberty::number [lindex $grid::loads end]];"
        foreach input [char::pins $cell input] {
            set arc ""
            foreach candidate $arcs {
                if {[dict get $candidate pin] eq $input && [dict get $candidate output] eq $pin} {
                    set arc $candidate
                }
            }
            if {$arc eq ""} {
                error "$where: no arc from $input to $pin"
            }
            set body [list "related_pin : \"$input\";" \
                "timing_sense : [dict get $arc sense];" \
                "timing_type : combinational;"]
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                if {![dict exists $arc $table]} {
                    error "$where: $input to $pin has no $table table"
                }
                lappend body {*}[liberty::table $table delay_7x7 [dict get $arc $table] \
                    "$where, $input to $pin"]
            }
            lappend lines "        timing () \{" {*}[liberty::indent $body 12] "        \}"
            set body [list "related_pin : \"$input\";"]
            foreach table {rise_power fall_power} {
                if {![dict exists $arc $table]} {
                    error "$where: $input to $pin has no $table table"
                }
                lappend body {*}[liberty::table $table energy_7x7 [dict get $arc $table] \
                    "$where, $input to $pin"]
            }
            lappend lines "        internal_power () \{" {*}[liberty::indent $body 12] "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return $lines
}

proc liberty::read_result {path cell corner_name} {
    if {![file readable $path]} {
        error "$cell: no results at $path; run the characteriser first"
    }
    set result [dict create]
    foreach line [split [char::read_file $path] \n] {
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path: unreadable line: $line"
        }
        dict set result {*}$line
    }
    foreach key {cell corner leakage leakage_average} {
        if {![dict exists $result $key]} {
            error "$path has no $key"
        }
    }
    if {[dict get $result cell] ne $cell || [dict get $result corner] ne $corner_name} {
        error "$path holds [dict get $result cell] at [dict get $result corner]"
    }
    if {[dict get [char::entry $cell] kind] eq "logic" && ![dict exists $result arcs]} {
        error "$path has no arcs"
    }
    return $result
}

proc liberty::main {arguments} {
    set usage "usage: tclsh char/liberty.tcl CORNER OUTPUT \[--results FOLDER\] \[--lef FOLDER\]"
    set defaults [dict create --results "" --lef ""]
    lassign [char::arguments $arguments $defaults 2 $usage] options positional
    lassign $positional corner_name output
    set corner [char::corner $corner_name]
    set results [dict get $options --results]
    if {$results eq ""} {
        set results [file join $char::root build char $corner_name]
    }
    set lef [dict get $options --lef]
    if {$lef eq ""} {
        set lef [file join $char::root build lef]
    }

    set lines [list \
        "/* Generated by char/liberty.tcl from the results of char/char.tcl; do not edit */" \
        "/* Where an arc switches at more than one state of the other inputs, each table point" \
        "   holds the figures of the state with the longest delay at that point. Internal energy" \
        "   is the supply energy of the edge less leakage, and less the load's C*V^2 when the" \
        "   output rises. Leakage is that of the extracted netlist, which has no n-well junction," \
        "   except for decap_4 and decap_8, whose netlists have no leakage path: each figure is the" \
        "   supply current of the cell's own decap bench, junction included, times vdd. diode_2's is" \
        "   the reverse current of its diode bench with DIODE at vdd, times vdd; with DIODE low its" \
        "   diode has no bias and passes no current. */"]
    lappend lines {*}[liberty::header $corner_name $corner]
    foreach cell [char::listed_cells] {
        set result [liberty::read_result [file join $results $cell.result] $cell $corner_name]
        set area [char::lef_area [file join $lef $cell.lef]]
        lappend lines "" {*}[liberty::indent [liberty::cell $cell $result $area] 4]
    }
    lappend lines "\}"
    char::write_file $output "[join $lines \n]\n"
    puts "liberty: wrote $output"
}

if {[info script] eq $::argv0} {
    if {[catch {liberty::main $::argv} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
