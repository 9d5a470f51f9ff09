# Magic's own LEF of one cell, with file locks on: magic ... write_locked.tcl CELL.mag OUT.lef
lassign [lrange $argv end-1 end] mag lef
locking enable
load [file rootname [file normalize $mag]]
lef write [file normalize $lef] -toplayer
exit 0
