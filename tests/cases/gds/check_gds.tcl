# The GDS check of the writers on files: magic ... check_gds.tcl CELL FILE.gds ...
set scripts [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] scripts]
set pairs [lrange $argv [expr {[lsearch -glob $argv *check_gds.tcl] + 1}] end]
set failed 0

if {[catch {source [file join $scripts magic_common.tcl]} message]} {
    puts "check_gds: error: $message"
    exit 1
}
foreach {cell path} $pairs {
    if {[catch {check_gds $path $cell} message]} {
        puts "check_gds: error: $message"
        incr failed
    } else {
        puts "check_gds: $cell: passed"
    }
}
exit [expr {$failed > 0}]
