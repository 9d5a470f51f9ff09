source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases tests/cases/effort

proc effort {args} {
    run tclsh effort/effort.tcl {*}$args
}

# Number after "LABEL = " on the first line that holds it
proc figure {output label} {
    if {![regexp -line "[string map {( \\( ) \\)} $label] = (\\S+?)\[,)\]?(\\s|\$)" $output -> value]} {
        error "no \"$label\" in: $output"
    }
    return $value
}

# Input capacitance and load of each stage, from the stage table
proc stage_column {output column} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^[0-9]+\s} $line]} {
            lappend values [lindex $line [expr {$column eq "C_in" ? 5 : 6}]]
        }
    }
    return $values
}

# Delay at each stage count printed
proc stage_counts {output} {
    set delays {}
    foreach {-> count delay} [regexp -all -line -inline {^  N = ([0-9]+)  D = (\S+)$} $output] {
        lappend delays $count $delay
    }
    return $delays
}

proc best_count {output} {
    if {![regexp -line {^best stage count N = ([0-9]+),} $output -> count]} {
        error "no best stage count in: $output"
    }
    return $count
}

proc rounded {digits values} {
    lmap value $values {format %.${digits}f $value}
}

# Reference examples, to the digits the documents print
test effort-1.1 {the NAND2-NOR2-INV path of the gate-sizing example} -body {
    lassign [effort --cin 4 --cload 192 nand2 nor2 inv] code output
    list $code \
        [rounded 3 [list [figure $output G]]] \
        [rounded 0 [list [figure $output H]]] \
        [rounded 1 [list [figure $output F]]] \
        [rounded 2 [list [figure $output f]]] \
        [rounded 1 [list [figure $output D]]] \
        [rounded 1 [stage_column $output C_in]] \
        [rounded 1 [dict values [stage_counts $output]]]
} -result {0 2.222 48 106.7 4.74 19.2 {4.0 14.2 40.5} {19.2 18.9 19.7 21.1}}

test effort-1.2 {the NAND2 XOR with branching 2 after its first gate} -body {
    lassign [effort --cin 1 --cload 108 nand2*2 nand2 nand2] code output
    list $code \
        [rounded 0 [list [figure $output F] [figure $output f]]] \
        [rounded 0 [stage_column $output C_in]] \
        [rounded 0 [stage_column $output load]]
} -result {0 {512 8} {1 3 18} {6 18 108}}

test effort-1.3 {D at N = 4 and the XOR's first C_in match hand calculations} -body {
    lassign [effort --cin 4 --cload 192 nand2 nor2 inv] code textbook
    lassign [effort --cin 1 --cload 108 nand2*2 nand2 nand2] code xor

    # one added inverter, p = 1
    set hand [expr {4 * (4.0 / 3 * 5.0 / 3 * 192 / 4) ** 0.25 + 2 + 2 + 1 + 1}]
    set printed [dict get [stage_counts $textbook] 4]

    # (4/3) b C_in,2 / f with b = 2, C_in,2 = 3 and f = 8
    set first [lindex [stage_column $xor C_in] 0]
    list [expr {abs($printed - $hand) < 0.001}] [expr {abs($first - 4.0 / 3 * 2 * 3 / 8) < 0.001}]
} -result {1 1}

test effort-1.4 {a path file gives the same blocks as the command line} -body {
    lassign [effort --paths $cases/reference.paths] code output
    lassign [effort --cin 4 --cload 192 nand2 nor2 inv] -> first
    lassign [effort --cin 1 --cload 108 nand2*2 nand2 nand2] -> second
    list $code [expr {$output eq "$first\n\n$second"}]
} -result {0 1}

# Best stage count, the least D over N
test effort-2.1 {an added stage that lowers D is taken} -body {
    lassign [effort --cin 4 --cload 192 nand2 nor2 inv] code output
    set delays [stage_counts $output]
    list [expr {[dict get $delays 4] < [dict get $delays 3]}] [best_count $output]
} -result {1 4}

test effort-2.2 {an added stage that raises D is not taken} -body {
    lassign [effort --cin 1 --cload 4 inv inv] code output
    set delays [stage_counts $output]
    list [expr {[dict get $delays 2] < [dict get $delays 3]}] [best_count $output]
} -result {1 2}

test effort-2.3 {the least D between higher ones on either side} -body {
    lassign [effort --cin 1 --cload 108 nand2*2 nand2 nand2] code output
    set delays [stage_counts $output]
    list [expr {[dict get $delays 4] > [dict get $delays 5]}] \
        [expr {[dict get $delays 6] > [dict get $delays 5]}] [best_count $output]
} -result {1 1 5}

# Limits: 16 gates in a path, 16 stages scanned, branching of at least 1,
# g above 0, p and capacitances not below and above 0
test effort-3.1 {a path of 16 gates runs and one of 17 fails} -body {
    lassign [effort --cin 1 --cload 2 {*}[lrepeat 16 inv]] code16
    lassign [effort --cin 1 --cload 2 {*}[lrepeat 17 inv]] code17 output
    list $code16 $code17 $output
} -result {0 1 {effort: the path has 17 gates, more than 16}}

test effort-3.2 {a least D at 16 stages is found and one past 16 fails} -body {
    lassign [effort --cin 1 --cload 1.42e9 inv] code16 output16
    lassign [effort --cin 1 --cload 1.44e9 inv] code17 output17
    list $code16 [best_count $output16] $code17 [string match "*least delay lies past 16 stages*" $output17]
} -result {0 16 1 1}

test effort-3.3 {branching of 1 runs and one just below fails} -body {
    lassign [effort --cin 1 --cload 4 nand2*1 inv] code1
    lassign [effort --cin 1 --cload 4 nand2*0.999 inv] code2 output
    list $code1 $code2 $output
} -result {0 1 {effort: branching effort of nand2*0.999 is 0.999, below 1}}

test effort-3.4 {g just above 0 and p of 0 run, g of 0 and p just below 0 fail} -body {
    set codes {}
    foreach gate {g=0.001,p=0 g=0,p=1 g=1,p=-0.001} {
        lappend codes [lindex [effort --cin 1 --cload 4 $gate] 0]
    }
    set codes
} -result {0 1 1}

test effort-3.5 {a small capacitance runs and a zero or negative one fails} -body {
    lassign [effort --cin 1e-6 --cload 4e-6 inv] code
    lassign [effort --cin -4 --cload 192 nand2 nor2 inv] negative message1
    lassign [effort --cin 4 --cload 0 nand2 nor2 inv] zero message2
    list $code $negative $message1 $zero $message2
} -result {0 1 {effort: --cin is -4; a capacitance must be above 0} 1 {effort: --cload is 0; a capacitance must be above 0}}

# Inputs that must fail
test effort-4.1 {an unknown gate fails and names the known ones} -body {
    lassign [effort --cin 4 --cload 192 nand2 nand4 inv] code output
    list $code [string match {effort: unknown gate "nand4"; known gates are inv, nand2,*} $output]
} -result {1 1}

test effort-4.2 {an empty path fails} -body {
    effort --cin 4 --cload 192
} -result {1 {effort: the path has no gates}}

test effort-4.3 {a garbled line of a path file fails with its line and prints no path} -body {
    lassign [effort --paths $cases/garbled.paths] code output
    list $code $output
} -result {1 {effort: tests/cases/effort/garbled.paths:2: --cload "nand2" is not a number}}

test effort-4.4 {a line of prose fails at its first word} -body {
    lassign [effort --paths $cases/prose.paths] code output
    list $code [string match {effort: tests/cases/effort/prose.paths:2: unknown gate "nand2,"*} $output]
} -result {1 1}

test effort-4.5 {a path file with no path or no file fails} -body {
    list [effort --paths $cases/empty.paths] [effort --paths $cases/absent.paths]
} -result {{1 {effort: tests/cases/effort/empty.paths holds no path}} {1 {effort: cannot read path file tests/cases/effort/absent.paths}}}

test effort-4.6 {a missing capacitance, a stray option or a broken stage fails} -body {
    set codes {}
    foreach words {
        {--cload 192 nand2 nor2 inv}
        {--cin 4 --cload 192 --cin 4 nand2}
        {--cin 4 --cload 192 --fanout 2 nand2}
        {--cin 4 --cload 192 nand2*}
        {--cin 4 --cload 192 nand2**2}
        {--cin 4 --cload 192 g=1.5}
        {--cin 4 --cload 0x10 nand2}
        {--cin 4 --cload 192 aoi21_1}
    } {
        lappend codes [lindex [effort {*}$words] 0]
    }
    set codes
} -result {1 1 1 1 1 1 1 1}

# Hand g of our cells from inv_2's drawn widths
test effort-5.1 {hand g from the drawn unit inverter} -body {
    lassign [effort --cells] code output
    set rows [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(inv_2|nand2_1|nor2_1|aoi21_1)\s+(A|A, B|A1|A2|B1)\s.*\s(\S+)\s+(\S+)\s+(\S+)$} $line -> cell input drawn textbook p]} {
            dict set rows "$cell $input" [list $drawn $textbook $p]
        }
    }
    set gamma [expr {0.965 / 0.62}]
    list $code [format %.2f [figure $output "gamma = p/n"]] \
        [lmap key {{inv_2 A} {nand2_1 A, B} {nor2_1 A, B} {aoi21_1 A1} {aoi21_1 A2} {aoi21_1 B1}} {
            format %.2f [lindex [dict get $rows $key] 0]
        }] \
        [expr {abs([lindex [dict get $rows {nand2_1 A, B}] 0] - (2 + $gamma) / (1 + $gamma)) < 0.0001}] \
        [lmap key {{nand2_1 A, B} {nor2_1 A, B}} {lindex [dict get $rows $key] 1}] \
        [lmap key {{inv_2 A} {nand2_1 A, B} {aoi21_1 B1}} {lindex [dict get $rows $key] 2}]
} -result {0 1.56 {1.00 1.39 1.61 2.00 2.00 1.61} 1 {1.3333 1.6667} {1 2 3}}

test effort-5.2 {the figures follow the CDL: p twice n gives the textbook g} -body {
    lassign [effort --cdl $cases/gamma2.cdl --cin 1 --cload 8 nand2_1 nor2_1] code output
    list $code [figure $output "gamma = p/n"] [figure $output G]
} -result {0 2.0000 2.2222}

test effort-5.3 {our cells in a path take the drawn g} -body {
    lassign [effort --cin 1 --cload 64 nand2_1 inv_2] code output
    list $code [figure $output G] [figure $output P]
} -result {0 1.3912 3}

test effort-5.4 {a missing CDL fails for our cells and is not needed by textbook gates} -body {
    lassign [effort --cdl $cases/absent.cdl --cells] cells_code cells_output
    lassign [effort --cdl $cases/absent.cdl --cin 1 --cload 64 nand2_1 inv_2] path_code
    lassign [effort --cdl $cases/absent.cdl --cin 1 --cload 64 nand2 inv] textbook_code
    list $cells_code $cells_output $path_code $textbook_code
} -result {1 {effort: cannot read tests/cases/effort/absent.cdl, which must hold scsparefab__inv_2 for the widths of our cells} 1 0}

test effort-5.5 {a CDL without inv_2 or without its pfets fails} -body {
    list [effort --cdl $cases/other_cell.cdl --cells] [effort --cdl $cases/no_pfet.cdl --cells]
} -result {{1 {effort: tests/cases/effort/other_cell.cdl has no subcircuit scsparefab__inv_2}} {1 {effort: tests/cases/effort/no_pfet.cdl: scsparefab__inv_2 has no pfet}}}

cleanupTests
