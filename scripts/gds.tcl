# Writes GDS for each cell: magic ... gds.tcl OUTDIR CELL.mag ...
# Run it from a scratch folder, because Magic leaves its side files in the
# working directory.

set script [info script]
set written 0
set asked -1

# Magic exits 0 after a Tcl error, so every error ends here with exit 1
set status [catch {
    source [file join [file dirname [file normalize $script]] magic_common.tcl]

    set arguments [script_arguments $script]
    if {[llength $arguments] < 2} {
        error "usage: magic ... gds.tcl OUTDIR CELL.mag ..."
    }
    set outdir [lindex $arguments 0]
    set mags [lrange $arguments 1 end]
    set asked [llength $mags]
    file mkdir $outdir

    foreach mag $mags {
        set cell [file rootname [file tail $mag]]
        set gds [file join $outdir $cell.gds]
        file delete $gds
        if {[catch {
            load_cell $mag
            gds write [file normalize $gds]
            check_gds [file normalize $gds] $cell
        } message]} {
            puts "gds: error: $message"
            continue
        }
        puts "gds: $cell: wrote [repository_path $gds]"
        incr written
    }
} message]

if {$status} {
    puts "gds: error: $message"
}
if {$asked >= 0} {
    puts "gds: $written of $asked cells written"
}
if {$status || $written != $asked} {
    exit 1
}
exit 0
