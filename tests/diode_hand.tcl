# Hand values of the diode bench and of the DIODE pin capacitance:
# tclsh diode_hand.tcl leakage MAG TEMP_C MEASURED_FA [MODELS]
# tclsh diode_hand.tcl capacitance MAG NETLIST CORNER TEMP_C VDD MEASURED_FF [MODELS]
# MODELS is the kit's combined model folder. Exit 2 on an input it cannot read.

source [file join [file dirname [file normalize [info script]]] decap_hand.tcl]

# The hand values use the card's own equations, so they agree with ngspice
# to about 0.1 %. At ss the sidewall carries 89 % of the current, and a
# diode of twice the area moves the figure by only 11 %, so the bounds are
# 2 %, not the decap bench's 0.75 to 1.33.
set lowest 0.98
set highest 1.02

set model_name sky130_fd_pr__diode_pw2nd_05v5

proc fail {message} {
    puts "diode_hand: error: $message"
    exit 2
}

# Area in um2 and perimeter in um of the n+ diode drawn in a .mag file,
# as the union of its ndiode and ndiodec rectangles
proc diode_geometry {mag} {
    set text [read_file $mag "layout"]
    if {![regexp -line {^magscale\s+(\d+)\s+(\d+)$} $text -> numerator denominator]} {
        fail "$mag has no magscale line"
    }
    set unit [expr {0.01 * $numerator / $denominator}]
    set rects {}
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {$section in {ndiode ndiodec}} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]
                    || $x1 >= $x2 || $y1 >= $y2} {
                fail "$mag: cannot read this line of layer $section: $line"
            }
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    if {[llength $rects] == 0} {
        fail "$mag has no n+ diode (ndiode)"
    }

    # Cells between every edge, each covered or bare
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set covered [dict create]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set x [lindex $xs $i]
            set y [lindex $ys $j]
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $x && $x < $x2 && $y1 <= $y && $y < $y2} {
                    dict set covered $i,$j 1
                    break
                }
            }
        }
    }

    # A cell's side is perimeter where its neighbour is bare
    set area 0
    set perimeter 0
    dict for {key -} $covered {
        lassign [split $key ,] i j
        set width [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        set height [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        incr area [expr {$width * $height}]
        foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
            if {![dict exists $covered [expr {$i + $di}],[expr {$j + $dj}]]} {
                incr perimeter $length
            }
        }
    }
    return [list [expr {$area * $unit * $unit}] [expr {$perimeter * $unit}]]
}

# Assignments of the model card inside the subcircuit of the diode
proc diode_card {models} {
    set path [file join $models continuous models_diodes.spice]
    set inside 0
    set card ""
    foreach line [spice_lines [read_file $path "diode model file"]] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                set inside [expr {[lindex $words 1] eq $::model_name}]
            }
            .ends {
                set inside 0
            }
            .model {
                if {$inside} {
                    if {$card ne ""} {
                        fail "$path holds two model cards in $::model_name"
                    }
                    set card [assignments $line]
                }
            }
        }
    }
    if {$card eq ""} {
        fail "$path has no model card in $::model_name"
    }
    return $card
}

proc card_number {card key} {
    if {![dict exists $card $key]} {
        fail "the card of $::model_name has no $key"
    }
    return [evaluate [dict get $card $key]]
}

# Charge over swing of the junction from 0 to VDD of reverse bias, with the
# card's first temperature equations (tlevc 1), plus DIODE's wiring
# capacitance to every other net of the netlist, all of which sit at DC
proc pin_capacitance {mag netlist corner temperature vdd models} {
    set ::parameters [dict create]
    read_parameters [file join $models sky130.lib.spice] $corner
    read_parameters [file join $models continuous parameters_fet_$corner.spice]
    read_parameters [file join $models continuous models_global.spice]
    set card [diode_card $models]

    set values [dict create]
    foreach key {cj mj pb cjsw mjsw php cta ctp tpb tphp tlevc tref} {
        dict set values $key [card_number $card $key]
    }
    dict with values {}
    if {$tlevc != 1} {
        fail "the card of $::model_name has tlevc $tlevc, and only tlevc 1 is known"
    }
    lassign [diode_geometry $mag] area perimeter
    set rise [expr {$temperature - $tref}]
    set cj [expr {$cj * (1 + $cta * $rise)}]
    set cjsw [expr {$cjsw * (1 + $ctp * $rise)}]
    set pb [expr {$pb - $tpb * $rise}]
    set php [expr {$php - $tphp * $rise}]
    set bottom [expr {$cj * $area * $pb / (1 - $mj) * (pow(1 + $vdd / $pb, 1 - $mj) - 1) / $vdd}]
    set side [expr {$cjsw * $perimeter * $php / (1 - $mjsw) * (pow(1 + $vdd / $php, 1 - $mjsw) - 1) / $vdd}]

    set wiring 0.0
    set devices 0
    foreach line [spice_lines [read_file $netlist "netlist"]] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            c* {
                set ends [string tolower [lrange $words 1 2]]
                set value [spice_number [lindex $words 3]]
                if {$value eq ""} {
                    fail "capacitor [lindex $words 0] has no value"
                }
                if {[llength [lsearch -all -exact $ends diode]] == 1} {
                    set wiring [expr {$wiring + $value}]
                }
            }
            x* {
                if {[lsearch -exact $words $::model_name] >= 0} {
                    incr devices
                }
            }
        }
    }
    if {$devices == 0} {
        fail "$netlist holds no $::model_name"
    }
    set junction [expr {($bottom + $side) * 1e15}]
    return [list [expr {$junction + $wiring * 1e15}] \
        [format "junction %.3f fF of %.5f um2 and %.3f um at %s C, wiring %.3f fF" \
            $junction $area $perimeter $temperature [expr {$wiring * 1e15}]]]
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

lassign $argv kind
switch -- $kind {
    leakage {
        if {[llength $argv] < 4 || [llength $argv] > 5} {
            fail "usage: diode_hand.tcl leakage MAG TEMP_C MEASURED_FA \[MODELS\]"
        }
        lassign $argv -> mag temperature measured models
    }
    capacitance {
        if {[llength $argv] < 7 || [llength $argv] > 8} {
            fail "usage: diode_hand.tcl capacitance MAG NETLIST CORNER TEMP_C VDD MEASURED_FF \[MODELS\]"
        }
        lassign $argv -> mag netlist corner temperature vdd measured models
        set vdd [number $vdd "vdd"]
    }
    default {
        fail "the first argument must be leakage or capacitance"
    }
}
if {$models eq ""} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}
set temperature [number $temperature "the temperature"]
set measured [number $measured "the measured figure"]

if {$kind eq "leakage"} {
    set ::parameters [dict create]
    lassign [diode_geometry $mag] area perimeter
    set hand [saturation_current [diode_card $models] $temperature $area $perimeter]
    set detail [format "diode %.5f um2, %.3f um at %s C" $area $perimeter $temperature]
    set unit fA
} else {
    lassign [pin_capacitance $mag $netlist $corner $temperature $vdd $models] hand detail
    set unit fF
}
verdict diode_hand $kind $hand $unit $detail $measured
