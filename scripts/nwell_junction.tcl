# Reverse current of each cell's drawn n-well junction, for the datasheets
# tclsh scripts/nwell_junction.tcl write OUTPUT COMMIT [options] CELL ...
# tclsh scripts/nwell_junction.tcl compare COMMITTED BUILT

source [file join [file dirname [file dirname [file normalize [info script]]]] char common.tcl]

namespace eval junction {
    variable generator scripts/nwell_junction.tcl
    variable model sky130_fd_pr__model__parasitic__diode_ps2nw
    variable heading "cell area_um2 perimeter_um corner current_fa"

    # Committed and rebuilt figures may differ by this fraction
    variable tolerance 0.01
}

# Drawn n-well

# Area in um2 and perimeter in um of the cell's own n-well rectangles,
# merged, or "" for a layout without n-well
proc junction::well {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read layout $path"
    }
    set lines [split [char::read_file $path] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path: first line is not \"magic\""
    }
    set tech ""
    set scale ""
    set section ""
    set ended 0
    set rectangles {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            tech {
                set tech [lindex $words 1]
            }
            magscale {
                if {[llength $words] != 3 || ![string is digit -strict [lindex $words 1]]
                        || ![string is digit -strict [lindex $words 2]]
                        || [lindex $words 1] == 0 || [lindex $words 2] == 0} {
                    error "$path:$number: cannot read this magscale line: $line"
                }
                set scale [expr {0.01 * [lindex $words 1] / [lindex $words 2]}]
            }
            use {
                # A subcell's n-well would be left out of the figure
                error "$path:$number: the cell has subcells, whose n-well is not read"
            }
            << {
                if {![regexp {^<< (\S+) >>$} [string trim $line] -> section]} {
                    error "$path:$number: cannot read this line: $line"
                }
                if {$section eq "end"} {
                    set ended 1
                }
                continue
            }
        }
        if {$section ne "nwell" || [llength $words] == 0} {
            continue
        }
        if {[llength $words] != 5 || [lindex $words 0] ne "rect"} {
            error "$path:$number: cannot read this n-well line: $line"
        }
        set corners [lrange $words 1 4]
        foreach value $corners {
            if {![string is integer -strict $value]} {
                error "$path:$number: cannot read this n-well line: $line"
            }
        }
        lassign $corners x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "$path:$number: n-well rectangle without area: $line"
        }
        lappend rectangles $corners
    }
    if {$tech ne "sky130A"} {
        error "$path: tech is \"$tech\", not sky130A"
    }
    if {$scale eq ""} {
        error "$path has no magscale line"
    }
    if {!$ended} {
        error "$path has no << end >> line"
    }
    if {[llength $rectangles] == 0} {
        return ""
    }
    lassign [junction::union $rectangles] area perimeter
    return [list [expr {$area * $scale * $scale}] [expr {$perimeter * $scale}]]
}

# Area and perimeter of the union of rectangles {x1 y1 x2 y2}, on the grid
# of their own edges
proc junction::union {rectangles} {
    set xs [lsort -integer -unique [concat {*}[lmap box $rectangles {list [lindex $box 0] [lindex $box 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap box $rectangles {list [lindex $box 1] [lindex $box 3]}]]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Covered grid cells
    set covered [dict create]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach box $rectangles {
                lassign $box x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    dict set covered [list $i $j] 1
                    break
                }
            }
        }
    }

    # Edges between a covered cell and an uncovered one
    set area 0
    set perimeter 0
    foreach key [dict keys $covered] {
        lassign $key i j
        set width [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        set height [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
        incr area [expr {$width * $height}]
        foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
            if {![dict exists $covered [list [expr {$i + $di}] [expr {$j + $dj}]]]} {
                incr perimeter $length
            }
        }
    }
    return [list $area $perimeter]
}

# Diode card

# Files of the [spice] include list of a sign-off configuration
proc junction::includes {config} {
    if {![file isfile $config] || ![file readable $config]} {
        error "cannot read configuration $config"
    }
    set table ""
    set inside 0
    foreach line [split [char::read_file $config] \n] {
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {[regexp {^\[\[?([^\]]*)\]\]?$} $line -> name]} {
            set inside [expr {$name eq "spice"}]
            continue
        }
        if {$inside} {
            append table $line \n
        }
    }
    if {![regexp {(?:^|\n)include\s*=\s*\[([^\]]*)\]} $table -> list]} {
        error "$config has no include list in a \[spice\] table"
    }
    set paths {}
    foreach {-> path} [regexp -all -inline {"([^"]*)"} $list] {
        if {[string first {$PDK_ROOT} $path] >= 0} {
            if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
                error "PDK_ROOT is not set, and $config includes $path"
            }
            set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $path]
        }
        lappend paths [file normalize $path]
    }
    if {[llength $paths] == 0} {
        error "the include list of \[spice\] in $config is empty"
    }
    return $paths
}

# The included file that holds the n-well diode's model
proc junction::diode_card {config} {
    set found {}
    foreach path [junction::includes $config] {
        if {![file isfile $path] || ![file readable $path]} {
            error "cannot read $path, which $config includes"
        }
        if {[regexp -nocase -line "^\\s*\\.model\\s+$junction::model\\s" [char::read_file $path]]} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] files of the \[spice\] include list of $config hold the model\
            $junction::model, and one is needed"
    }
    return [lindex $found 0]
}

# Simulation

# One diode per cell, each on its own source
proc junction::deck {name corner wells models includes} {
    set lines [list "* n-well junctions of the library cells at $name, written by $junction::generator" \
        ".lib $models [dict get $corner process]"]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines \
        "* cj and cjsw scaling of the n-well card, which the DC current does not use" \
        ".param ${junction::model}__ajunction_mult = 1" \
        ".param ${junction::model}__pjunction_mult = 1" \
        ".temp [dict get $corner temp]" ""
    set number 0
    foreach {cell well} $wells {
        incr number
        lassign $well area perimeter
        lappend lines "* $cell" \
            "vwell$number well$number 0 dc [dict get $corner vdd]" \
            "dwell$number 0 well$number $junction::model area=[format %.8g $area] pj=[format %.8g $perimeter]"
    }
    # ngspice puts gmin across each junction, so gmin times the well's voltage
    # comes off each figure. gmin is set in .control, as in the decap4 bench,
    # because $gmin reads the first of several .option lines, not the one in use.
    lappend lines "" .control "set num_threads=1" \
        "* gmin as in the decap4 bench, since a junction passes only a few aA at tt" \
        "option gmin=1e-18" op
    for {set index 1} {$index <= $number} {incr index} {
        lappend lines "let junction_$index = (-i(vwell$index) - \$gmin * v(well$index)) * 1e15" \
            "print junction_$index"
    }
    lappend lines "echo \"deck done\"" .endc .end
    return [join $lines \n]\n
}

# Runs a deck in its folder and returns the current of each diode in fA
proc junction::simulate {deck count} {
    set log [file rootname [file normalize $deck]].log
    set text [char::simulate $deck $log]

    set currents {}
    for {set index 1} {$index <= $count} {incr index} {
        set found [regexp -all -inline -line "^junction_$index = (.*)$" $text]
        if {[llength $found] != 2} {
            error "$log holds [expr {[llength $found] / 2}] values of junction_$index, and one is needed"
        }
        set value [string trim [lindex $found 1]]
        if {![char::is_number $value]} {
            error "$log: junction_$index is \"$value\", not a number"
        }
        if {$value <= 0} {
            error "$log: junction_$index is $value fA, and a reverse-biased junction passes a positive current"
        }
        lappend currents $value
    }
    return $currents
}

proc junction::write_main {arguments} {
    set usage "usage: tclsh $junction::generator write OUTPUT COMMIT \[--mag PATTERN\] \[--limits PATH\]\
        \[--config PATH\] \[--models PATH\] \[--work FOLDER\] CELL ..."
    set models ""
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    set options [dict create \
        --mag cells/{cell}/{cell}.mag \
        --limits signoff/scsparefab.limits.toml \
        --config signoff/scsparefab.toml \
        --models $models \
        --work build/nwell_junction]
    lassign [char::options $arguments $options $usage] options positional
    if {[llength $positional] < 3} {
        error $usage
    }
    set cells [lassign $positional output commit]
    if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
        error "\"$commit\" is not a commit id"
    }
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        error "a cell is listed twice"
    }
    set models [dict get $options --models]
    if {$models eq ""} {
        error "PDK_ROOT is not set and --models is not given"
    }
    if {![file isfile $models] || ![file readable $models]} {
        error "cannot read models $models"
    }
    set models [file normalize $models]
    set corners [char::corners [dict get $options --limits]]
    if {[dict size $corners] == 0} {
        error "[dict get $options --limits] names no corner"
    }
    junction::diode_card [dict get $options --config]
    set includes [junction::includes [dict get $options --config]]

    # Drawn n-wells
    set wells {}
    set none {}
    foreach cell $cells {
        set well [junction::well [string map [list {{cell}} $cell] [dict get $options --mag]]]
        if {$well eq ""} {
            lappend none $cell
        } else {
            lappend wells $cell $well
        }
    }

    # One run per corner
    set currents [dict create]
    set folder [dict get $options --work]
    file mkdir $folder
    if {[llength $wells] > 0} {
        dict for {name corner} $corners {
            set deck [file join $folder junction_$name.sp]
            char::write_file $deck [junction::deck $name $corner $wells $models $includes]
            set values [junction::simulate $deck [expr {[llength $wells] / 2}]]
            foreach {cell well} $wells value $values {
                dict set currents $cell $name $value
            }
        }
    }

    set lines [list \
        "# Generated by $junction::generator from cells/*.mag and the kit's n-well diode card; do not edit" \
        "# run: tclsh $junction::generator write at commit $commit" \
        $junction::heading]
    foreach cell $cells {
        foreach name [dict keys $corners] {
            if {$cell in $none} {
                lappend lines "$cell none none $name none"
                continue
            }
            lassign [dict get $wells $cell] area perimeter
            lappend lines [format "%s %.4f %.3f %s %s" $cell $area $perimeter $name \
                [junction::significant [dict get $currents $cell $name]]]
        }
    }
    char::write_file $output [join $lines \n]\n
    puts "nwell_junction: [llength $cells] cells at [dict size $corners] corners written to $output\
        ([llength $none] without n-well)"
}

# Four significant digits in plain decimals
proc junction::significant {value} {
    set decimals [expr {max(0, 3 - int(floor(log10($value))))}]
    return [format %.${decimals}f $value]
}

# Figures file

# Rows of a figures file as a list of {cell area perimeter corner current},
# and the run line
proc junction::read_figures {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read n-well junction figures $path"
    }
    set lines [split [string trimright [char::read_file $path] \n] \n]
    if {![string match "# Generated by $junction::generator *; do not edit" [lindex $lines 0]]} {
        error "$path: first line does not name its generator"
    }
    if {![regexp {^# run: (.+)$} [lindex $lines 1] -> run]} {
        error "$path: second line does not name the run"
    }
    if {[lindex $lines 2] ne $junction::heading} {
        error "$path: third line is not \"$junction::heading\""
    }
    set rows {}
    set seen [dict create]
    set geometry [dict create]
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set words [char::fields $path $number $line 5]
        lassign $words cell area perimeter corner current
        if {$area eq "none" && $perimeter eq "none" && $current eq "none"} {
        } elseif {[char::is_number $area] && [char::is_number $perimeter] && [char::is_number $current]
                && $area > 0 && $perimeter > 0 && $current > 0} {
        } else {
            error "$path:$number: cannot read this line: $line"
        }
        if {[dict exists $seen [list $cell $corner]]} {
            error "$path:$number: $cell at $corner is given twice"
        }
        dict set seen [list $cell $corner] 1
        if {[dict exists $geometry $cell] && [dict get $geometry $cell] ne [list $area $perimeter]} {
            error "$path:$number: $cell has another n-well than on its first line"
        }
        dict set geometry $cell [list $area $perimeter]
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "$path holds no figures"
    }
    return [list $run $rows]
}

# Committed figures against rebuilt ones
# The run line is left out, because it names the commit of the run.
proc junction::compare_main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh $junction::generator compare COMMITTED BUILT"
    }
    lassign $arguments committed built
    set old [lindex [junction::read_figures $committed] 1]
    set new [lindex [junction::read_figures $built] 1]
    set old_keys [lmap row $old {list [lindex $row 0] [lindex $row 3]}]
    set new_keys [lmap row $new {list [lindex $row 0] [lindex $row 3]}]
    set differ 0

    # Rows that one file lacks come first. The order is then judged on the
    # rows that both hold, so that one missing row moves no other.
    foreach key $new_keys {
        if {$key ni $old_keys} {
            puts "nwell_junction: error: $committed lacks the row of [lindex $key 0] at [lindex $key 1],\
                which the rebuilt figures have"
            incr differ
        }
    }
    foreach key $old_keys {
        if {$key ni $new_keys} {
            puts "nwell_junction: error: $committed has [lindex $key 0] at [lindex $key 1],\
                which the rebuilt figures lack"
            incr differ
        }
    }
    set shared_old [lmap key $old_keys {expr {$key in $new_keys ? $key : [continue]}}]
    set shared_new [lmap key $new_keys {expr {$key in $old_keys ? $key : [continue]}}]
    if {$shared_old ne $shared_new} {
        puts "nwell_junction: error: $committed gives its rows in another order than $built"
        incr differ
    }

    foreach row $old key $old_keys {
        set at [lsearch -exact $new_keys $key]
        if {$at < 0} {
            continue
        }
        lassign $row cell area perimeter corner current
        foreach {name old_value new_value} [list area $area [lindex $new $at 1] \
                perimeter $perimeter [lindex $new $at 2] current $current [lindex $new $at 4]] {
            if {![junction::agree $old_value $new_value]} {
                puts "nwell_junction: error: $cell at $corner: $name is $old_value in $committed and\
                    $new_value in $built"
                incr differ
            }
        }
    }
    puts "nwell_junction: [llength $old] rows committed, [llength $new] rebuilt,\
        [expr {$differ == 0 ? "equal within [expr {round($junction::tolerance * 100)}] %" : "$differ differ"}]"
    return [expr {$differ == 0}]
}

# Two figures within the tolerance of the committed one, or both "none"
proc junction::agree {committed built} {
    if {$committed eq "none" || $built eq "none"} {
        return [expr {$committed eq $built}]
    }
    return [expr {abs($built - $committed) <= $junction::tolerance * abs($committed)}]
}

proc junction::main {arguments} {
    set rest [lrange $arguments 1 end]
    switch -- [lindex $arguments 0] {
        write {junction::write_main $rest}
        compare {
            if {![junction::compare_main $rest]} {
                exit 1
            }
        }
        default {
            error "usage: tclsh $junction::generator write|compare ..."
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {junction::main $::argv} message]} {
        puts stderr "nwell_junction: error: $message"
        exit 1
    }
}
