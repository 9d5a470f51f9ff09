# Tie benches at tt against the load current times the output device's on-resistance: tclsh benches/tie_ron.tcl NETLIST

set cell scsparefab__tiehilo_1
set vdd 1.8
set load 1e-6
set drive_load 1e-5
set lowest 0.7
set highest 1.4

proc fail {message} {
    puts "tie_ron: error: $message"
    exit 2
}

# Tcl reads nan and inf as doubles, which ngspice can print
proc finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

# The bench figure must lie within lowest..highest of the product
proc agrees {bench product} {
    if {![finite $bench] || ![finite $product] || $product <= 0} {
        return 0
    }
    set ratio [expr {$bench / $product}]
    expr {$ratio >= $::lowest && $ratio <= $::highest}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fail "$library is missing"
    }
    return $library
}

proc header {netlist} {
    return [join [list \
        ".lib \"[models]\" tt" \
        ".temp 25" \
        ".option gmin=1e-15" \
        ".param vdd=$::vdd" \
        ".include \"[file normalize $netlist]\""] \n]
}

# Runs one deck in the folder and returns ngspice's output
proc simulate {folder name deck} {
    set path [file join $folder $name.sp]
    write_file $path $deck
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $name.sp < /dev/null 2>@1} output]
    cd $here
    write_file [file join $folder $name.out] $output
    if {$code != 0 && ![string match "*child process exited abnormally" $output]} {
        fail "cannot run ngspice: $output"
    }
    set errors [lsearch -all -inline -regexp [split $output \n] {(?i)^\s*error|failed!}]
    if {$code != 0 || [llength $errors] > 0} {
        fail "ngspice failed on $name.sp: [lindex [concat $errors {{exit status not zero}}] 0]"
    }
    return $output
}

# A value that ngspice printed as "name = number"
proc figure {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![finite $value]} {
        fail "ngspice printed no number for $name"
    }
    return $value
}

proc main {argv} {
    if {[llength $argv] != 1} {
        fail "usage: tclsh benches/tie_ron.tcl NETLIST"
    }
    set netlist [lindex $argv 0]
    if {![file isfile $netlist]} {
        fail "$netlist is missing; signoff extract signoff/scsparefab.toml $::cell writes it"
    }
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$::cell\\s" [read_file $netlist]]} {
        fail "$netlist holds no subcircuit $::cell"
    }

    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file join $root build tie_ron]
    file delete -force $folder
    file mkdir $folder

    # Bench as sign-off runs it, and the gate levels at its reading
    set bench [file join $root benches tie.sp]
    if {![file isfile $bench]} {
        fail "$bench is missing"
    }
    set lines [split [read_file $bench] \n]
    if {![regexp -line {^\s*meas\s+tran\s+hi_drop_mv\s.*\sat=(\S+)} [join $lines \n] -> reading]} {
        fail "$bench has no hi_drop_mv reading at a fixed time"
    }
    set end [lsearch -regexp $lines {(?i)^\s*\.endc}]
    if {$end < 1} {
        fail "$bench has no .endc line"
    }
    set gates [list \
        "meas tran hi_gate_v find v(xdut.hi_gate) at=$reading" \
        "meas tran lo_gate_v find v(xdut.lo_gate) at=$reading"]
    set deck [join [list [lindex $lines 0] [header $netlist] \
        {*}[lrange $lines 1 [expr {$end - 1}]] {*}$gates {*}[lrange $lines $end end]] \n]
    set output [simulate $folder bench $deck]
    set hi_drop [figure $output hi_drop_mv]
    set lo_level [figure $output lo_mv]
    set hi_gate [figure $output hi_gate_v]
    set lo_gate [figure $output lo_gate_v]

    # DC sweep of each output current around 1 uA, gates held at those levels
    set deck [join [list \
        "* $::cell output on-resistance" \
        [header $netlist] \
        "xdut hi lo 0 0 vpwr vpwr $::cell" \
        "vpwr vpwr 0 $::vdd" \
        "vhi_gate xdut.hi_gate 0 $hi_gate" \
        "vlo_gate xdut.lo_gate 0 $lo_gate" \
        "ihi hi 0 dc 1u" \
        "ilo vpwr lo dc 1u" \
        ".control" \
        "set num_threads=1" \
        "dc ihi 0.5u 1.5u 0.5u" \
        "meas dc hi_light find v(hi) at=0.5u" \
        "meas dc hi_heavy find v(hi) at=1.5u" \
        "dc ilo 0.5u 1.5u 0.5u" \
        "meas dc lo_light find v(lo) at=0.5u" \
        "meas dc lo_heavy find v(lo) at=1.5u" \
        ".endc" \
        ".end" ""] \n]
    set output [simulate $folder sweep $deck]
    set pfet [expr {([figure $output hi_light] - [figure $output hi_heavy]) / 1e-6}]
    set nfet [expr {([figure $output lo_heavy] - [figure $output lo_light]) / 1e-6}]

    set status 0
    foreach {name device resistance gate bench} [list \
            hi_drop_mv "HI pfet" $pfet $hi_gate $hi_drop \
            lo_mv "LO nfet" $nfet $lo_gate $lo_level] {
        set product [expr {$::load * $resistance * 1000}]
        set ratio undefined
        if {$product > 0} {
            set ratio [format %.3f [expr {$bench / $product}]]
        }
        set verdict [expr {[agrees $bench $product] ? "agrees" : "disagrees"}]
        if {$verdict ne "agrees"} {
            set status 1
        }
        puts [format "tie_ron: %s %.3f kohm with its gate at %.3f V" $device [expr {$resistance / 1000}] $gate]
        puts [format "tie_ron: %s %.3f in the bench, %.3f from 1 uA times on-resistance, ratio %s, %s" \
            $name $bench $product $ratio $verdict]
    }

    if {![drive_agrees $netlist $root $folder]} {
        set status 1
    }
    exit $status
}

# Drive bench's HI at 10 uA against 10 uA times the pfet's on-resistance,
# its gate held at the level it has at the bench's reading
proc drive_agrees {netlist root folder} {
    set bench [file join $root benches tie_drive.sp]
    if {![file isfile $bench]} {
        fail "$bench is missing"
    }
    set text [read_file $bench]
    if {![regexp -line {^\s*meas\s+tran\s+hi_v_10ua\s+find\s+v\((\w+)\)\s+at=(\S+)} $text -> node reading]} {
        fail "$bench has no hi_v_10ua reading at a fixed time"
    }
    if {![regexp -line "^\\s*(x\\w+)\\s+$node\\s+\\w+\\s+0\\s+0\\s+vpwr\\s+vpwr\\s+$::cell\\s*$" $text -> instance]} {
        fail "$bench has no $::cell instance with HI on $node"
    }
    set lines [split $text \n]
    set end [lsearch -regexp $lines {(?i)^\s*\.endc}]
    if {$end < 1} {
        fail "$bench has no .endc line"
    }
    set gate "meas tran hi_gate_10ua_v find v($instance.hi_gate) at=$reading"
    set deck [join [list [lindex $lines 0] [header $netlist] \
        {*}[lrange $lines 1 [expr {$end - 1}]] $gate {*}[lrange $lines $end end]] \n]
    set output [simulate $folder drive $deck]
    set drop [expr {($::vdd - [figure $output hi_v_10ua]) * 1000}]
    set hi_gate [figure $output hi_gate_10ua_v]

    # DC sweep of HI's current around 10 uA
    set deck [join [list \
        "* $::cell HI on-resistance at 10 uA" \
        [header $netlist] \
        "xdut hi lo 0 0 vpwr vpwr $::cell" \
        "vpwr vpwr 0 $::vdd" \
        "vhi_gate xdut.hi_gate 0 $hi_gate" \
        "ihi hi 0 dc $::drive_load" \
        ".control" \
        "set num_threads=1" \
        "dc ihi 5u 15u 5u" \
        "meas dc hi_light find v(hi) at=5u" \
        "meas dc hi_heavy find v(hi) at=15u" \
        ".endc" \
        ".end" ""] \n]
    set output [simulate $folder sweep_10ua $deck]
    set pfet [expr {([figure $output hi_light] - [figure $output hi_heavy]) / 1e-5}]

    set product [expr {$::drive_load * $pfet * 1000}]
    set ratio undefined
    if {$product > 0} {
        set ratio [format %.3f [expr {$drop / $product}]]
    }
    set agrees [agrees $drop $product]
    puts [format "tie_ron: HI pfet at 10 uA %.3f kohm with its gate at %.3f V" [expr {$pfet / 1000}] $hi_gate]
    puts [format "tie_ron: hi_drop_10ua_mv %.3f in the drive bench, %.3f from 10 uA times on-resistance, ratio %s, %s" \
        $drop $product $ratio [expr {$agrees ? "agrees" : "disagrees"}]]
    return $agrees
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
