# The project's write_lef with file locks on again: magic ... write_lef_locked.tcl CELL.mag OUT.lef
lassign [lrange $argv end-1 end] mag lef
set scripts [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] scripts]

if {[catch {
    source [file join $scripts magic_common.tcl]
    locking enable
    load_cell $mag
    write_lef $lef "# Written by tests/cases/lef/write_lef_locked.tcl"
} message]} {
    puts "write_lef: error: $message"
    exit 1
}
puts "write_lef: wrote [repository_path $lef]"
exit 0
