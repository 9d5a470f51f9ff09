# Kit DRC with the margin table's rules raised, cell by cell:
# magic ... margin_check.tcl KIT.tech MARGINS.tcl PENDING OUTDIR TAP.mag CELL.mag ...
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set asked -1
set checked 0
set violating 0

# Flat copy of tap, cell and tap, abutted on their fixed boxes, or of a block alone
# Returns the flat cell's name and the cell's offset in it.
proc place_in_row {tap cell} {
    set row margin_row_$cell
    set flat margin_flat_$cell

    # A block holds its own taps, and is checked alone where it was drawn
    load $cell
    if {[property LEFclass] eq "BLOCK"} {
        if {[cellname list exists $row]} {
            error "$cell: cell $row is already in Magic"
        }
        cellname create $row
        load $row
        box values 0 0 0 0
        getcell $cell child 0 0 parent 0 0
        select clear
        if {[cellname list children $row] ne [list $cell]} {
            error "$cell: the row holds [cellname list children $row]"
        }
        set offset 0
    } else {
        set offset [lindex [abut_row $cell $row [list $tap N $cell N $tap N]] 1]
    }

    flatten_row $cell $flat
    return [dict create name $flat offset $offset]
}

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set status [catch {
    set here [file dirname [file normalize $script]]
    source [file join $here magic_common.tcl]
    source [file join $here margin_table.tcl]
    source [file join $here margin_common.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] < 6} {
        error "usage: magic ... margin_check.tcl KIT.tech MARGINS.tcl PENDING OUTDIR TAP.mag CELL.mag ..."
    }
    lassign $arguments kit_tech table_file pending_file outdir tap_mag
    set mags [lrange $arguments 5 end]
    set asked [llength $mags]
    set outdir [file normalize $outdir]
    set setup [load_raised_tech $kit_tech $table_file $pending_file $outdir]
    set rules [dict get $setup rules]
    set contact_types [dict get $setup contact_types]
    set tap [load_cell [file normalize $tap_mag]]

    # Each cell in a row between two taps, and each block alone
    # Magic's full rules want a tap within reach of every well and diffusion
    # (nwell.4, LU.2, LU.3), which a tapless cell alone does not have.
    set counts [dict create]
    set results {}
    foreach mag $mags {
        if {[catch {
            set cell [load_cell [file normalize $mag]]
            set flat [place_in_row $tap $cell]
            set errors [drc_errors [dict get $flat name]]
            set contacts [contact_areas [dict get $flat name] $contact_types $outdir]
        } message]} {
            puts "margin: error: $message"
            continue
        }
        incr checked

        set findings [report_findings $cell $errors $contacts $rules [dict get $flat offset] counts]
        lappend results $cell {*}$findings
        if {[tcl::mathop::+ {*}$findings] > 0} {
            incr violating
        }
    }

    # Per cell
    puts [format "margin: %-28s %8s %8s %8s" cell margin kit contacts]
    foreach {cell margin kit contacts} $results {
        puts [format "margin: %-28s %8d %8d %8d" $cell $margin $kit $contacts]
    }

    print_rule_counts $counts $rules
} message]

if {$status} {
    puts "margin: error: $message"
}
if {$asked >= 0} {
    puts "margin: $checked of $asked cells checked, $violating with violations"
}
if {$status || $checked != $asked || $violating > 0} {
    exit 1
}
exit 0
