# Figures files of the benches and the signoff sim printouts they come from

source [file join [file dirname [file dirname [file normalize [info script]]]] char common.tcl]

namespace eval figures {
    namespace export significant last_digit
}

proc figures::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    return [char::read_file $path]
}

# Four significant digits, trailing zeros kept and no exponent
proc figures::significant {value} {
    set rounded [format %.4g $value]
    if {$rounded == 0} {
        return 0
    }
    set decimals [expr {3 - int(floor(log10(abs($rounded))))}]
    return [format %.*f [expr {max($decimals, 0)}] $rounded]
}

# One unit in the fourth significant digit of a written figure
proc figures::last_digit {value} {
    if {$value == 0} {
        return 0
    }
    expr {pow(10, floor(log10(abs($value))) - 3)}
}

# Kept printouts

# Runs signoff sim for the script NAME and keeps its printout, headed by the command
proc figures::simulate {name command printout failure} {
    file delete $printout
    puts "$name: [join $command]"
    if {[catch {exec {*}$command < /dev/null 2>@1} output]} {
        error "$failure: $output"
    }
    set channel [open $printout w]
    puts $channel "# Printout kept by benches/$name.tcl of: [join $command]"
    puts $channel $output
    close $channel
    return $printout
}

# Lines of a printout kept by the script NAME, after its head
proc figures::printout {name path} {
    set lines [split [read_text $path] \n]
    if {![string match "# Printout kept by benches/$name.tcl of: signoff sim *" [lindex $lines 0]]} {
        error "$path:1: not a printout kept by benches/$name.tcl"
    }
    return [lrange $lines 1 end]
}

# Committed figures files

# The run and the rows of a figures file, after its title, run and column
# lines. COMMAND is a pattern of the command on the run line.
proc figures::table {path title command columns} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne $title} {
        error "$path:1: not the generator's title line"
    }
    if {![regexp "^# run: ($command at commit \[0-9a-f\]{7,40})\$" [lindex $lines 1] -> run]} {
        error "$path:2: does not name the run and its commit"
    }
    if {[lindex $lines 2] ne $columns} {
        error "$path:3: not \"$columns\""
    }
    return [list $run [lrange $lines 3 end]]
}

# A row's key, of a known figure, cell and corner
proc figures::known {path number key figures cells corners} {
    lassign $key name cell corner
    if {![dict exists $figures $name]} {
        error "$path:$number: extra figure $name"
    }
    if {$cell ni $cells} {
        error "$path:$number: unknown cell $cell"
    }
    if {$corner ni $corners} {
        error "$path:$number: unknown corner $corner"
    }
}

# The rows with one more, after its unit and key are checked
proc figures::add {rows path number key unit row figures} {
    lassign $key name cell corner
    if {$unit ne [dict get $figures $name]} {
        error "$path:$number: $name is in [dict get $figures $name], not $unit"
    }
    if {[dict exists $rows $key]} {
        error "$path:$number: $name of $cell at $corner is given twice"
    }
    dict set rows $key $row
    return $rows
}

# Every figure of every cell at every corner
proc figures::complete {path rows figures cells corners} {
    dict for {name unit} $figures {
        foreach cell $cells {
            foreach corner $corners {
                if {![dict exists $rows [list $name $cell $corner]]} {
                    error "$path has no $name of $cell at $corner"
                }
            }
        }
    }
}

# Forms of the scripts

# The form and its files, normalized since the scripts run from the root
proc figures::arguments {arguments usage} {
    lassign $arguments form path extra
    set count [llength $arguments]
    if {!(($form eq "write" && $count == 2) || ($form eq "check" && $count in {2 3}))} {
        error $usage
    }
    set path [file normalize $path]
    if {$extra ne ""} {
        set extra [file normalize $extra]
    }
    return [list $form $path $extra]
}

proc figures::commit {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        error "cannot read the commit: $commit"
    }
    return $commit
}
