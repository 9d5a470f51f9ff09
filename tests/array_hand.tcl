# Hand values of the array bench's figures:
# tclsh array_hand.tcl capacitance FIGURES CORNER ARRAY.cdl TILE.spares LIBERTY
# tclsh array_hand.tcl leakage FIGURES CORNER ARRAY.cdl LIBERTY DECK DIODE_CARD
# FIGURES is the text of signoff sim for the decap4 and array benches. Exit 2 on an input it cannot read.

source [file join [file dirname [file normalize [info script]]] decap_hand.tcl]

proc fail {message} {
    puts "array_hand: error: $message"
    exit 2
}

# One figure of one bench at one corner, from lines such as
# "array tt_025C_1v80: wrong_outputs=0, leak_pa=144.21, c_ff=578.41"
proc figure {text bench corner name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner: (.*)$" $line -> pairs]} {
            foreach pair [split $pairs ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value] && $key eq $name} {
                    lappend found $value
                }
            }
        }
    }
    if {[llength $found] != 1} {
        fail "the figures hold [llength $found] values of $bench $name at $corner, not one"
    }
    return [number [lindex $found 0] "$bench $name at $corner"]
}

# Instances of the tile in the array CDL
proc tile_count {cdl} {
    set count 0
    set inside 0
    foreach line [spice_lines [read_file $cdl "array CDL"]] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set inside [expr {[lindex $words 1] eq "scsparefab__array_4x4"}]
            }
            .ends {
                set inside 0
            }
            x* {
                if {$inside && [lindex $words end] eq "scsparefab__tile"} {
                    incr count
                }
            }
        }
    }
    if {$count == 0} {
        fail "$cdl holds no scsparefab__tile instance in scsparefab__array_4x4"
    }
    return $count
}

# Pin capacitances (pF), leakage states (library power unit) and the
# operating point of a Liberty file
proc read_liberty {path} {
    set liberty [dict create capacitance {} leakage {}]
    set cell ""
    set pin ""
    set when ""
    foreach line [split [read_file $path "Liberty"] \n] {
        set line [string trim $line]
        if {[regexp {^cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> pin]} {
        } elseif {[regexp {^(nom_voltage|nom_temperature)\s*:\s*([^;]+);} $line -> key value]} {
            dict set liberty $key [number [string trim $value] $key]
        } elseif {[regexp {^leakage_power_unit\s*:\s*"1nW"\s*;} $line]} {
            dict set liberty power_unit 1e-9
        } elseif {[regexp {^capacitive_load_unit\s*\(\s*1\s*,\s*"?pf"?\s*\)} $line]} {
            dict set liberty capacitance_unit 1e-12
        } elseif {$pin ne "" && [regexp {^capacitance\s*:\s*([^;]+);} $line -> value]} {
            dict set liberty capacitance $cell $pin [number [string trim $value] "capacitance of $cell $pin"]
        } elseif {[regexp {^leakage_power\s*\(} $line]} {
            set when ""
        } elseif {[regexp {^when\s*:\s*"([^"]*)"\s*;} $line -> when]} {
        } elseif {$when ne "" && [regexp {^value\s*:\s*([^;]+);} $line -> value]} {
            dict set liberty leakage $cell $when [number [string trim $value] "leakage of $cell when $when"]
            set when ""
        }
    }
    foreach key {nom_voltage nom_temperature power_unit capacitance_unit} {
        if {![dict exists $liberty $key]} {
            fail "$path has no $key, or one in another unit than 1nW and 1pf"
        }
    }
    return $liberty
}

# Per tile: the input capacitance of every tied input, or the least leakage
# state of every spare gate
proc tied_capacitance {liberty spares} {
    set total 0.0
    dict for {spare facts} $spares {
        foreach key {cell inputs} {
            if {![dict exists $facts $key]} {
                fail "spare $spare has no $key"
            }
        }
        set cell [dict get $facts cell]
        foreach {pin net} [dict get $facts inputs] {
            if {![dict exists $liberty capacitance $cell $pin]} {
                fail "the Liberty has no capacitance of $cell $pin"
            }
            set total [expr {$total + [dict get $liberty capacitance $cell $pin]}]
        }
    }
    return [expr {$total * [dict get $liberty capacitance_unit] * 1e15}]
}

proc least_leakage {liberty cells} {
    set total 0.0
    set states {}
    foreach cell $cells {
        if {![dict exists $liberty leakage $cell]} {
            fail "the Liberty has no leakage state of $cell"
        }
        set least ""
        dict for {when value} [dict get $liberty leakage $cell] {
            if {$least eq "" || $value < [lindex $least 1]} {
                set least [list $when $value]
            }
        }
        set total [expr {$total + [lindex $least 1]}]
        lappend states [lindex $least 0]
    }
    return [list [expr {$total * [dict get $liberty power_unit]}] $states]
}

proc read_spares {path} {
    set text [read_file $path "spares list"]
    set spares [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $spares} size] || $size == 0} {
        fail "$path is not a dict of spare gates"
    }
    return $spares
}

# Area and perimeter of the n-well diode in the bench
proc deck_diode {deck} {
    foreach line [spice_lines [read_file $deck "bench"]] {
        if {[regexp -nocase {^d\S*\s.*diode_ps2nw\s} $line]} {
            set sizes [assignments $line]
            foreach key {area pj} {
                if {![dict exists $sizes $key]} {
                    fail "the n-well diode in $deck has no $key"
                }
            }
            return [list [number [dict get $sizes area] "the diode's area"] \
                [number [dict get $sizes pj] "the diode's perimeter"]]
        }
    }
    fail "$deck has no n-well diode"
}

lassign $argv kind
switch -- $kind {
    capacitance {
        if {[llength $argv] != 6} {
            fail "usage: array_hand.tcl capacitance FIGURES CORNER ARRAY.cdl TILE.spares LIBERTY"
        }
        lassign $argv -> figures corner cdl spares_path liberty_path
        set text [read_file $figures "figures"]
        set measured [figure $text array $corner c_ff]
        set decap [figure $text decap4 $corner c_ff]
        set tiles [tile_count $cdl]
        set inputs [tied_capacitance [read_liberty $liberty_path] [read_spares $spares_path]]
        set hand [expr {$tiles * ($decap + $inputs)}]
        set detail [format "%d tiles, each decap_4 %.2f fF and tied inputs %.2f fF" $tiles $decap $inputs]
        set unit fF
    }
    leakage {
        if {[llength $argv] != 7} {
            fail "usage: array_hand.tcl leakage FIGURES CORNER ARRAY.cdl LIBERTY DECK DIODE_CARD"
        }
        lassign $argv -> figures corner cdl liberty_path deck card
        set measured [figure [read_file $figures "figures"] array $corner leak_pa]
        set tiles [tile_count $cdl]
        set liberty [read_liberty $liberty_path]
        lassign [least_leakage $liberty {scsparefab__inv_2 scsparefab__nand2_1 scsparefab__aoi21_1}] watts states
        set gates [expr {$tiles * $watts / [dict get $liberty nom_voltage] * 1e12}]
        lassign [deck_diode $deck] area perimeter
        set temperature [dict get $liberty nom_temperature]
        set well [expr {[junction_current $card $temperature $area $perimeter] * 1e-3}]
        set hand [expr {$gates + $well}]
        set detail [format "spare gates of %d tiles %.2f pA in states %s, n-well %.2f pA at %s C" \
            $tiles $gates [join $states ", "] $well $temperature]
        set unit pA
    }
    default {
        fail "the first argument must be capacitance or leakage"
    }
}

verdict array_hand $kind $hand $unit $detail $measured
