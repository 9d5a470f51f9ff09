# Helpers shared by the test files

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Cells from the Makefile
proc listed_cells {} {
    if {![info exists ::env(CELLS)] || [llength $::env(CELLS)] == 0} {
        error "CELLS is not set; run the tests through make unit"
    }
    return $::env(CELLS)
}

proc python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc magic_command {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [list magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
}

# Runs a command and returns its exit code and output
proc run {args} {
    set code [catch {exec {*}$args < /dev/null 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set error [dict get $options -errorcode]
    if {[lindex $error 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output "" output
        return [list [lindex $error 2] $output]
    }
    error "cannot run [lindex $args 0]: $output"
}

# Runs a Magic script from a scratch folder, so its side files land there
# Every argument is a path, made absolute before leaving the repository.
proc run_magic {folder script args} {
    set paths [lmap path [list $script {*}$args] {file join $::root $path}]
    set here [pwd]
    cd $folder
    try {
        return [run {*}[magic_command] {*}$paths]
    } finally {
        cd $here
    }
}

# Empty folder under build/tests
proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Output lines that start with the prefix
proc lines_with {prefix output} {
    lsearch -all -inline -glob [split $output \n] "$prefix*"
}

# Pins of the first MACRO in a LEF file, as name -> {use USE layers LAYERS}
proc lef_pins {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set pins [dict create]
    set pin ""
    foreach line $lines {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set pin [lindex $words 1]
                dict set pins $pin {use "" layers {}}
            }
            USE {
                if {$pin ne ""} {
                    dict set pins $pin use [lindex $words 1]
                }
            }
            LAYER {
                if {$pin ne ""} {
                    set layers [dict get $pins $pin layers]
                    if {[lsearch -exact $layers [lindex $words 1]] < 0} {
                        dict set pins $pin layers [lsort [concat $layers [lindex $words 1]]]
                    }
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    return $pins
}

# Value of the first line in a LEF file that starts with the keyword
proc lef_value {path keyword} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*$keyword\\s+(\[^;\]*?)\\s*;" $text -> value]} {
        error "$path has no $keyword line"
    }
    return $value
}
