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

# Empty folder under build/tests/FILE, where FILE is the test file's name
# Test files run in parallel, so none may write another's folders.
set test_file [file rootname [file tail $::argv0]]

proc scratch {name} {
    set folder [file join $::root build tests $::test_file $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Whole text of a file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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

# Another Magic holding a cell's file lock
# Magic opens a locked cell read-only, and its LEF then has no header. The
# holder is polled until it has loaded the cell, 300 times at most.
proc hold_cell {folder mag} {
    set command [list {*}[magic_command] [file join $::root tests/cases/lef/hold.tcl] [file join $::root $mag]]
    set here [pwd]
    cd $folder
    try {
        set holder [open |[concat $command {< /dev/null 2>@1}] r]
    } finally {
        cd $here
    }
    fconfigure $holder -blocking 0
    set said ""
    for {set poll 0} {$poll < 300} {incr poll} {
        append said [read $holder]
        if {[regexp -line {^hold: loaded} $said]} {
            return $holder
        }
        if {[eof $holder]} {
            break
        }
        after 100
    }
    release_cell $holder
    error "the holder of $mag did not load it: [lindex [split [string trim $said] \n] end]"
}

proc release_cell {holder} {
    if {$holder eq ""} {
        return
    }
    foreach process [pid $holder] {
        catch {exec kill $process}
    }
    fconfigure $holder -blocking 1
    catch {close $holder}
}

# Whether the holder still runs, so its lock was held all along
proc holding {holder} {
    read $holder
    expr {![eof $holder]}
}

# Runs a Magic script on words that are not all paths, from a scratch folder
proc run_magic_words {folder script args} {
    set here [pwd]
    cd $folder
    try {
        return [run {*}[magic_command] [file join $::root $script] {*}$args]
    } finally {
        cd $here
    }
}
