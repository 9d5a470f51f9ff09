# Hand values of the decap bench's figures: tclsh decap_hand.tcl capacitance NETLIST CORNER MEASURED_FF [MODELS]
# or tclsh decap_hand.tcl leakage MAG DIODE_CARD TEMP_C MEASURED_FA; exit 2 on an input it cannot read

set lowest 0.75
set highest 1.33

proc fail {message} {
    puts "decap_hand: error: $message"
    exit 2
}

proc read_file {path what} {
    if {![file isfile $path]} {
        fail "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {text what} {
    if {![string is double -strict $text]} {
        fail "$what is not a number: '$text'"
    }
    return $text
}

# SPICE lines with continuations joined and comments dropped
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s;.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            }
            continue
        }
        lappend lines $line
    }
    return $lines
}

# name = value pairs of one statement, lower-case names
proc assignments {line} {
    set pairs [dict create]
    foreach {-> name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s\{']+)} $line] {
        dict set pairs [string tolower $name] $value
    }
    return $pairs
}

# SPICE number with an optional scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        if {$suffix eq ""} {
            return [expr {double($mantissa)}]
        }
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    return ""
}

# Value of a model or .param expression, with its names looked up in ::parameters
proc evaluate {value {depth 0}} {
    if {$depth > 20} {
        fail "parameters nest too deeply at '$value'"
    }
    set value [string trim $value "{}' "]
    set plain [spice_number $value]
    if {$plain ne ""} {
        return $plain
    }

    # Exponents of numbers and function names stay as they are
    set expression ""
    set start 0
    foreach range [regexp -all -indices -inline {[A-Za-z_][A-Za-z0-9_]*} $value] {
        lassign $range first last
        set name [string range $value $first $last]
        set before [string index $value [expr {$first - 1}]]
        set after [string index $value [expr {$last + 1}]]
        if {($first > 0 && [string match {[0-9.]} $before] && [regexp -nocase {^e[0-9]*$} $name])
                || $after eq "("} {
            continue
        }
        set key [string tolower $name]
        if {![dict exists $::parameters $key]} {
            fail "model parameter $name is not defined"
        }
        append expression [string range $value $start [expr {$first - 1}]] \
            "([evaluate [dict get $::parameters $key] [expr {$depth + 1}]])"
        set start [expr {$last + 1}]
    }
    append expression [string range $value $start end]
    if {[catch {expr $expression} result]} {
        fail "cannot evaluate '$value': $result"
    }
    return $result
}

# .param lines of a file, or of one .lib section of it
proc read_parameters {path {section ""}} {
    set inside [expr {$section eq ""}]
    foreach line [spice_lines [read_file $path "parameter file"]] {
        set words [split [string tolower $line]]
        if {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $section} {
            set inside 1
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            set inside [expr {$section eq ""}]
            continue
        }
        if {$inside && [lindex $words 0] eq ".param"} {
            dict for {name value} [assignments [string range $line 6 end]] {
                if {![dict exists $::parameters $name]} {
                    dict set ::parameters $name $value
                }
            }
        }
    }
}

# Model card of a binned subcircuit for one W and L in um
proc binned_card {lines model width length} {
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $model}]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $keyword ne ".model"} {
            continue
        }
        set card [assignments $line]
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $card $key]} {
                fail "a bin of $model has no $key"
            }
        }
        set l [expr {$length * 1e-6}]
        set w [expr {$width * 1e-6}]
        if {$l >= [evaluate [dict get $card lmin]] && $l <= [evaluate [dict get $card lmax]]
                && $w >= [evaluate [dict get $card wmin]] && $w <= [evaluate [dict get $card wmax]]} {
            return $card
        }
    }
    fail "no bin of $model covers w=$width l=$length"
}

proc card_value {card key model} {
    if {![dict exists $card $key]} {
        fail "the card of $model has no $key"
    }
    return [evaluate [dict get $card $key]]
}

proc capacitance {netlist corner models} {
    set ::parameters [dict create]
    read_parameters [file join $models sky130.lib.spice] $corner
    read_parameters [file join $models continuous parameters_fet_$corner.spice]
    read_parameters [file join $models continuous models_global.spice]
    set model_lines [spice_lines [read_file [file join $models continuous models_fet.spice] "model file"]]

    # VNB and VPB are tied to their rails on the bench
    set ground {vgnd vnb}
    set power {vpwr vpb}
    set epsilon0 8.8541878e-12
    set devices 0
    set gate 0.0
    set wiring 0.0
    foreach line [spice_lines [read_file $netlist "netlist"]] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            x* {
                set model [lindex $words 5]
                if {![string match sky130_fd_pr__*fet* $model]} {
                    continue
                }
                set sizes [assignments $line]
                foreach key {w l} {
                    if {![dict exists $sizes $key]} {
                        fail "device [lindex $words 0] has no $key"
                    }
                }
                set width [number [dict get $sizes w] "w of [lindex $words 0]"]
                set length [number [dict get $sizes l] "l of [lindex $words 0]"]
                set card [binned_card $model_lines $model $width $length]
                set cox [expr {[card_value $card epsrox $model] * $epsilon0 / [card_value $card toxe $model]}]
                set overlap [expr {[card_value $card cgso $model] + [card_value $card cgdo $model]}]
                set gate [expr {$gate + $cox * $width * $length * 1e-12 + $overlap * $width * 1e-6}]
                incr devices
            }
            c* {
                set ends [string tolower [lrange $words 1 2]]
                set value [spice_number [lindex $words 3]]
                if {$value eq ""} {
                    fail "capacitor [lindex $words 0] has no value"
                }
                if {([lindex $ends 0] in $ground && [lindex $ends 1] in $power)
                        || ([lindex $ends 0] in $power && [lindex $ends 1] in $ground)} {
                    set wiring [expr {$wiring + $value}]
                }
            }
        }
    }
    if {$devices == 0} {
        fail "$netlist holds no sky130 MOS device"
    }
    return [list [expr {($gate + $wiring) * 1e15}] \
        [format "gates %.3f fF, wiring %.3f fF" [expr {$gate * 1e15}] [expr {$wiring * 1e15}]]]
}

# Saturation current of the n-well diode at a temperature. The card gives no
# sidewall emission coefficient, so the sidewall takes ngspice's default of 1.
proc leakage {mag card temperature} {
    set text [read_file $mag "layout"]
    if {![regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> numerator denominator]} {
        fail "$mag has no magscale line"
    }
    set unit [expr {0.01 * $numerator / $denominator}]
    if {![regexp {<< nwell >>\n((?:rect[^\n]*\n)+)} $text -> rects]} {
        fail "$mag has no n-well"
    }
    set rects [split [string trim $rects] \n]
    if {[llength $rects] != 1} {
        fail "$mag has [llength $rects] n-well rectangles, and one is expected"
    }
    lassign [lrange [lindex $rects 0] 1 4] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * $unit}]
    set height [expr {($y2 - $y1) * $unit}]
    set area [expr {$width * $height}]
    set perimeter [expr {2 * ($width + $height)}]
    return [list [junction_current $card $temperature $area $perimeter] \
        [format "n-well %.4f um2, %.3f um at %s C" $area $perimeter $temperature]]
}

# js A + jsw P of the n-well diode card in fA, area in um2 and perimeter in um
proc junction_current {card temperature area perimeter} {
    set ::parameters [dict create]
    set model [dict create]
    foreach line [spice_lines [read_file $card "diode card"]] {
        if {[string tolower [lindex $line 0]] eq ".model"} {
            set model [assignments $line]
        }
    }
    return [saturation_current $model $temperature $area $perimeter]
}

# js A + jsw P of a diode model's assignments at a temperature, in fA
proc saturation_current {model temperature area perimeter} {
    set values [dict create]
    foreach key {js jsw n xti eg} {
        if {![dict exists $model $key]} {
            fail "the diode card has no $key"
        }
        dict set values $key [evaluate [dict get $model $key]]
    }
    if {[dict exists $model tref]} {
        set reference [evaluate [dict get $model tref]]
    } elseif {[dict exists $model tnom]} {
        set reference [evaluate [dict get $model tnom]]
    } else {
        fail "the diode card has no tref or tnom"
    }
    # ngspice's sidewall emission coefficient is 1 unless the card gives ns
    set ns 1.0
    if {[dict exists $model ns]} {
        set ns [evaluate [dict get $model ns]]
    }
    dict with values {}
    set boltzmann 8.617333e-5
    set t [expr {$temperature + 273.15}]
    set t0 [expr {$reference + 273.15}]
    set arrhenius [expr {$eg / $boltzmann * (1.0 / $t0 - 1.0 / $t)}]
    set bulk [expr {$js * $area * pow($t / $t0, $xti / $n) * exp($arrhenius / $n)}]
    set side [expr {$jsw * $perimeter * pow($t / $t0, $xti / $ns) * exp($arrhenius / $ns)}]
    return [expr {($bulk + $side) * 1e15}]
}

# Measured over hand value against the bounds; the exit code is the verdict
proc verdict {name kind hand unit detail measured} {
    if {$hand <= 0} {
        fail "the hand value is not positive ($hand $unit)"
    }
    set ratio [expr {$measured / $hand}]
    set verdict [expr {$ratio >= $::lowest && $ratio <= $::highest ? "within" : "outside"}]
    puts [format "%s: %s: hand %.4g %s (%s), measured %.4g %s, ratio %.3f, %s %s to %s" \
        $name $kind $hand $unit $detail $measured $unit $ratio $verdict $::lowest $::highest]
    exit [expr {$verdict eq "within" ? 0 : 1}]
}

# The procedures above serve tests/array_hand.tcl too, which sources this file
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

lassign $argv kind
switch -- $kind {
    capacitance {
        if {[llength $argv] < 4 || [llength $argv] > 5} {
            fail "usage: decap_hand.tcl capacitance NETLIST CORNER MEASURED_FF \[MODELS\]"
        }
        lassign $argv -> netlist corner measured models
        if {$models eq ""} {
            if {![info exists ::env(PDK_ROOT)]} {
                fail "PDK_ROOT is not set"
            }
            set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
        }
        set measured [number $measured "the measured capacitance"]
        lassign [capacitance $netlist $corner $models] hand detail
        set unit fF
    }
    leakage {
        if {[llength $argv] != 5} {
            fail "usage: decap_hand.tcl leakage MAG DIODE_CARD TEMP_C MEASURED_FA"
        }
        lassign $argv -> mag card temperature measured
        set temperature [number $temperature "the temperature"]
        set measured [number $measured "the measured current"]
        lassign [leakage $mag $card $temperature] hand detail
        set unit fA
    }
    default {
        fail "the first argument must be capacitance or leakage"
    }
}

verdict decap_hand $kind $hand $unit $detail $measured
