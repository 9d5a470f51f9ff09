# Counts a routed block's instances per cell and fails when a row cell is unused
# tclsh flow/block/cell_count.tcl BLOCK.def CELL ...

proc components {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {![regexp -line {^\s*DESIGN\s+(\S+)\s*;} $text -> design]} {
        error "$path has no DESIGN line"
    }
    if {![regexp {\n\s*COMPONENTS\s+([0-9]+)\s*;(.*?)\n\s*END\s+COMPONENTS\M} $text -> declared body]} {
        error "$path has no complete COMPONENTS section"
    }

    # One statement per component, which may run over several lines
    set masters {}
    foreach statement [lrange [split $body ";"] 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {![regexp {^- (\S+) (\S+)((?: \+ .*)?)$} $statement -> name master options]} {
            error "$path: unreadable component \"$statement\""
        }
        if {![regexp {\+ (PLACED|FIXED) \( -?[0-9]+ -?[0-9]+ \) F?[NSEW]\M} $options]} {
            error "$path: component $name is not placed"
        }
        lappend masters $name $master
    }
    if {[string trim [lindex [split $body ";"] end]] ne ""} {
        error "$path: unreadable text before END COMPONENTS"
    }
    if {[llength $masters] / 2 != $declared} {
        error "$path declares $declared components and lists [expr {[llength $masters] / 2}]"
    }
    return [list $design $masters]
}

set status [catch {
    if {$argc < 2} {
        error "usage: tclsh cell_count.tcl BLOCK.def CELL ..."
    }
    set cells [lrange $argv 1 end]
    lassign [components [lindex $argv 0]] design masters

    set counts [dict create]
    foreach cell $cells {
        if {[dict exists $counts $cell]} {
            error "$cell is listed twice"
        }
        dict set counts $cell 0
    }
    foreach {name master} $masters {
        if {![dict exists $counts $master]} {
            error "instance $name is a $master, which is not a row cell"
        }
        dict incr counts $master
    }

    set unused {}
    dict for {cell count} $counts {
        puts [format "cell_count: %-24s %5d" $cell $count]
        if {$count == 0} {
            lappend unused $cell
        }
    }
    set used [expr {[llength $cells] - [llength $unused]}]
    puts "cell_count: $design: [expr {[llength $masters] / 2}] instances, $used of [llength $cells] row cells used"
    if {[llength $unused] > 0} {
        error "not used: [join $unused {, }]"
    }
} message]

if {$status} {
    puts "cell_count: error: $message"
    exit 1
}
exit 0
