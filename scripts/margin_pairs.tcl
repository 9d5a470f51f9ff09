# Kit DRC with the margin table's rules raised, on every junction of two row cells:
# magic ... margin_pairs.tcl KIT.tech MARGINS.tcl PENDING OUTDIR TAP.mag CELL.mag ...
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set asked -1
set checked 0
set violating 0

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set status [catch {
    set here [file dirname [file normalize $script]]
    source [file join $here magic_common.tcl]
    source [file join $here margin_table.tcl]
    source [file join $here margin_common.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] < 6} {
        error "usage: magic ... margin_pairs.tcl KIT.tech MARGINS.tcl PENDING OUTDIR TAP.mag CELL.mag ..."
    }
    lassign $arguments kit_tech table_file pending_file outdir tap_mag
    set mags [lrange $arguments 5 end]
    set flips {N FN}
    set asked [expr {[llength $mags] ** 2 * [llength $flips] ** 2}]
    set outdir [file normalize $outdir]
    set setup [load_raised_tech $kit_tech $table_file $pending_file $outdir]
    set rules [dict get $setup rules]
    set contact_types [dict get $setup contact_types]
    set tap [load_cell [file normalize $tap_mag]]

    # Cells, each read once
    # A cell that does not load leaves its pairs unbuilt, and they count
    # against the pairs asked.
    set cells {}
    set unread {}
    foreach mag $mags {
        set name [file rootname [file tail $mag]]
        if {$name in $cells || $name in $unread} {
            error "$name is listed twice"
        }
        if {[catch {load_cell [file normalize $mag]} message]} {
            puts "margin: error: $message"
            lappend unread $name
        } else {
            lappend cells $name
        }
    }
    set order [lmap mag $mags {file rootname [file tail $mag]}]

    # Every ordered pair in every flip, between two taps
    # A row and its mirror image, (A f, B g) and (B !g, A !f), are both
    # checked rather than trusting the tap to be symmetric. A row flipped top
    # to bottom (FS) holds the same junctions mirrored, which the rules treat
    # alike, so only N rows are built.
    puts "margin: each pair is placed as tap | A | B | tap, A and B as drawn (N) or mirrored about the vertical axis (FN);\
        places are x from the junction of A and B and y from the bottom of the row, in um"
    set counts [dict create]
    set results {}
    set unbuilt 0
    set index 0
    foreach left $order {
        foreach right $order {
            foreach left_flip $flips {
                foreach right_flip $flips {
                    incr index
                    if {$left in $unread || $right in $unread} {
                        incr unbuilt
                        continue
                    }
                    set label "$left $left_flip | $right $right_flip"
                    if {[catch {
                        set lefts [abut_row $label margin_pair_$index \
                            [list $tap N $left $left_flip $right $right_flip $tap N]]
                        set flat [flatten_row $label margin_pair_flat_$index]
                        set errors [drc_errors $flat]
                        set contacts [contact_areas $flat $contact_types $outdir]
                    } message]} {
                        puts "margin: error: $message"
                        continue
                    }
                    incr checked

                    set findings [report_findings $label $errors $contacts $rules [lindex $lefts 2] counts]
                    if {[tcl::mathop::+ {*}$findings] > 0} {
                        incr violating
                        lappend results $label {*}$findings
                    }
                }
            }
        }
    }
    if {$unbuilt > 0} {
        puts "margin: error: $unbuilt pairs not built, as [joined_names $unread] did not load"
    }

    # Per pair, where there are findings
    if {[llength $results] > 0} {
        puts [format "margin: %-56s %8s %8s %8s" pair margin kit contacts]
        foreach {label margin kit contacts} $results {
            puts [format "margin: %-56s %8d %8d %8d" $label $margin $kit $contacts]
        }
    }

    print_rule_counts $counts $rules
} message]

if {$status} {
    puts "margin: error: $message"
}
if {$asked >= 0} {
    puts "margin: $checked of $asked pairs checked, $violating with violations"
}
if {$status || $checked != $asked || $violating > 0} {
    exit 1
}
exit 0
