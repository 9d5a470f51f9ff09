# The LEF check of write_lef on a file: magic ... check_lef.tcl CELL FILE.lef
lassign [lrange $argv end-1 end] cell path
set scripts [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] scripts]

if {[catch {
    source [file join $scripts magic_common.tcl]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    check_lef_text $text $cell
} message]} {
    puts "check_lef: error: $message"
    exit 1
}
puts "check_lef: $cell: passed"
exit 0
