# Holds the file lock of one cell: magic ... hold.tcl CELL.mag
# Prints "hold: loaded" once the cell is in, then waits to be killed.
set mag [file normalize [lindex $argv end]]
if {![file isfile $mag]} {
    puts "hold: error: $mag is missing"
    exit 1
}
locking enable
load [file rootname $mag]
puts "hold: loaded [cellname list window]"
flush stdout
after 120000
exit 0
