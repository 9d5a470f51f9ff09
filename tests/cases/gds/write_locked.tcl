# Magic's own GDS of one cell, with file locks on: magic ... write_locked.tcl CELL.mag OUT.gds
lassign [lrange $argv end-1 end] mag gds
locking enable
load [file rootname [file normalize $mag]]
gds write [file normalize $gds]
exit 0
