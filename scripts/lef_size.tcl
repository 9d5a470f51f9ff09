#!/usr/bin/env tclsh
# Checks that every MACRO in the LEF files sits on whole unithd sites: tclsh lef_size.tcl FILE.lef ...

set site_width_nm 460
set row_height_nm 2720

# Micrometres as written to integer nanometres, without floating point
proc nanometres {text} {
    if {![regexp {^([0-9]+)(?:\.([0-9]*))?$} $text -> whole fraction]} {
        error "\"$text\" is not a plain number"
    }
    if {[string trimright [string range $fraction 3 end] 0] ne ""} {
        error "\"$text\" is not a whole number of nanometres"
    }
    set fraction [string range ${fraction}000 0 2]
    return [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
}

proc check_file {path} {
    global site_width_nm row_height_nm

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set macro ""
    set sizes [dict create]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                dict set sizes $macro {}
            }
            SIZE {
                if {$macro eq ""} {
                    continue
                }
                if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line -> width height]} {
                    error "$path:$number: cannot read \"[string trim $line]\""
                }
                if {[llength [dict get $sizes $macro]] > 0} {
                    error "$path:$number: $macro has a second SIZE"
                }
                if {[catch {list [nanometres $width] [nanometres $height]} size]} {
                    error "$path:$number: $size"
                }
                dict set sizes $macro $size
            }
            END {
                if {[lindex $words 1] eq $macro} {
                    set macro ""
                }
            }
        }
    }

    if {[dict size $sizes] == 0} {
        error "$path: no MACRO"
    }
    dict for {name size} $sizes {
        if {[llength $size] == 0} {
            error "$path: $name has no SIZE"
        }
        lassign $size width height
        set shown [format "%.3f x %.3f um" [expr {$width / 1000.0}] [expr {$height / 1000.0}]]
        if {$width <= 0 || $width % $site_width_nm != 0} {
            error "$path: $name is $shown, not a whole number of 0.460 um sites wide"
        }
        if {$height != $row_height_nm} {
            error "$path: $name is $shown, not 2.720 um high"
        }
        set sites [expr {$width / $site_width_nm}]
        puts "lef_size: $name: $shown, [expr {$sites == 1 ? "1 site" : "$sites sites"}]"
    }
}

if {$argc == 0} {
    puts stderr "usage: tclsh lef_size.tcl FILE.lef ..."
    exit 2
}

set failed 0
foreach path $argv {
    if {[catch {check_file $path} message]} {
        puts "lef_size: error: $message"
        incr failed
    }
}
exit [expr {$failed > 0}]
