# Logical effort of a gate path, and the hand g and p of our cells
# tclsh effort/effort.tcl --help

namespace eval effort {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cdl [file join $root cells scsparefab__inv_2 scsparefab__inv_2.cdl]
    variable most_stages 16
    variable gamma ""
    variable widths {}

    # Gate inputs as n width and p width in unit devices, parasitic delay
    # and input names. Textbook gates take the textbook inverter (n 1, p 2),
    # and our cells take gamma from inv_2's CDL alone.
    variable textbook {
        inv   {1 1 1}
        nand2 {2 1 2}
        nand3 {3 1 3}
        nor2  {1 2 2}
        nor3  {1 3 3}
    }
    variable cells {
        inv_2      {1 1 1 A}
        nand2_1    {2 1 2 {A, B}}
        nor2_1     {1 2 2 {A, B}}
        aoi21_1:A1 {2 2 3 A1}
        aoi21_1:A2 {2 2 3 A2}
        aoi21_1:B1 {1 2 3 B1}
    }
}

proc effort::usage {} {
    variable most_stages
    return [string map [list MOST $most_stages] {usage: tclsh effort/effort.tcl [--cdl CDL] --cin C --cload C GATE ...
       tclsh effort/effort.tcl [--cdl CDL] --paths FILE
       tclsh effort/effort.tcl [--cdl CDL] --cells

GATE is one stage of the path, from input to load: a gate name, or g=G,p=P
for any other gate, with *B after it when its output branches (B is the
total load on that output over the load on the path, at least 1).

  textbook gates, inverter n 1 and p 2:   inv nand2 nand3 nor2 nor3
  our cells, from inv_2's drawn widths:   inv_2 nand2_1 nor2_1
                                          aoi21_1:A1 aoi21_1:A2 aoi21_1:B1

C_in is the input capacitance of the first gate and C_load the load on the
last, both in one unit (for example a unit inverter's input). A path has at
most MOST gates, and stage counts are scanned up to MOST.

--paths reads one path per line of FILE, written as on the command line
(--cin C --cload C GATE ...). Blank lines and lines starting with # are
skipped.

--cells prints the hand g and p of our cells. --cdl names the CDL that holds
scsparefab__inv_2 (by default cells/scsparefab__inv_2/scsparefab__inv_2.cdl).

example: tclsh effort/effort.tcl --cin 4 --cload 192 nand2 nor2 inv
         tclsh effort/effort.tcl --cin 1 --cload 108 nand2*2 nand2 nand2}]
}

proc effort::is_number {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

proc effort::number {text what} {
    if {![effort::is_number $text]} {
        error "$what \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# Hand logical effort of an input: (n + p gamma)/(1 + gamma)
proc effort::hand_g {shape gamma} {
    lassign $shape n p
    expr {($n + $p * $gamma) / (1.0 + $gamma)}
}

proc effort::formula {shape} {
    lassign $shape n p
    if {$n == 1 && $p == 1} {
        return 1
    }
    set term [expr {$p == 1 ? "gamma" : "$p gamma"}]
    return "($n + $term)/(1 + gamma)"
}

# Device widths of scsparefab__inv_2 and gamma = p/n
proc effort::read_gamma {} {
    variable cdl
    variable gamma
    variable widths
    if {$gamma ne ""} {
        return $gamma
    }
    if {![file isfile $cdl] || ![file readable $cdl]} {
        error "cannot read [effort::shown $cdl], which must hold scsparefab__inv_2 for the widths of our cells"
    }
    set name [effort::shown $cdl]
    set channel [open $cdl r]
    set text [read $channel]
    close $channel

    # CDL continuation lines
    regsub -all {\n\+} $text " " text

    set inside 0
    set found 0
    set widths [dict create n {} p {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "scsparefab__inv_2"}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp {^[xm]} $first]} {
            continue
        }
        set kind ""
        set width ""
        foreach word $words {
            if {[string match -nocase *nfet* $word]} {
                set kind n
            } elseif {[string match -nocase *pfet* $word]} {
                set kind p
            } elseif {[regexp -nocase {^w=(.*)$} $word -> width]} {
                set width [effort::number $width "$name: [lindex $words 0] width"]
            }
        }
        if {$kind eq ""} {
            error "$name: [lindex $words 0] in scsparefab__inv_2 is neither an nfet nor a pfet"
        }
        if {$width eq ""} {
            error "$name: [lindex $words 0] in scsparefab__inv_2 has no w="
        }
        if {$width <= 0} {
            error "$name: [lindex $words 0] in scsparefab__inv_2 has width $width"
        }
        dict lappend widths $kind $width
    }
    if {$found == 0} {
        error "$name has no subcircuit scsparefab__inv_2"
    }
    foreach kind {n p} {
        if {[llength [dict get $widths $kind]] == 0} {
            error "$name: scsparefab__inv_2 has no ${kind}fet"
        }
    }
    set n [tcl::mathop::+ {*}[dict get $widths n]]
    set p [tcl::mathop::+ {*}[dict get $widths p]]
    set gamma [expr {$p / $n}]
    return $gamma
}

# A path inside the project, as seen from its top
proc effort::shown {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc effort::widths_line {} {
    variable cdl
    variable widths
    set shown [effort::shown $cdl]
    set n [join [dict get $widths n] " + "]
    set p [join [dict get $widths p] " + "]
    format "inv_2 from %s: n %s um, p %s um, gamma = p/n = %.4f" $shown $n $p [effort::read_gamma]
}

# One stage word as {name g p b uses_cells}
proc effort::stage {word} {
    variable textbook
    variable cells
    if {![regexp {^([^*]+)(?:\*(.*))?$} $word -> gate branch]} {
        error "stage \"$word\" is not GATE or GATE*B"
    }
    if {$branch eq ""} {
        if {[string first * $word] >= 0} {
            error "stage \"$word\" has no branching effort after *"
        }
        set b 1.0
    } else {
        set b [effort::number $branch "branching effort of $word"]
        if {$b < 1} {
            error "branching effort of $word is $branch, below 1"
        }
    }

    if {[string match g=* $gate]} {
        if {![regexp {^g=([^,]*),p=([^,]*)$} $gate -> g p]} {
            error "stage \"$word\" is not g=G,p=P"
        }
        set g [effort::number $g "logical effort of $word"]
        set p [effort::number $p "parasitic delay of $word"]
        if {$g <= 0} {
            error "logical effort of $word is not above 0"
        }
        if {$p < 0} {
            error "parasitic delay of $word is below 0"
        }
        return [list $gate $g $p $b 0]
    }
    if {[dict exists $textbook $gate]} {
        set shape [dict get $textbook $gate]
        return [list $gate [effort::hand_g $shape 2.0] [lindex $shape 2] $b 0]
    }
    if {[dict exists $cells $gate]} {
        set shape [dict get $cells $gate]
        return [list $gate [effort::hand_g $shape [effort::read_gamma]] [lindex $shape 2] $b 1]
    }
    if {$gate eq "aoi21_1"} {
        error "aoi21_1 needs its input: aoi21_1:A1, aoi21_1:A2 or aoi21_1:B1"
    }
    error "unknown gate \"$gate\"; known gates are [join [concat [dict keys $textbook] [dict keys $cells]] {, }], or g=G,p=P"
}

# Words of one path, as on the command line, into {cin cload stages}
proc effort::parse_path {words} {
    variable most_stages
    set options [dict create]
    set stages {}
    while {[llength $words] > 0} {
        set words [lassign $words word]
        switch -glob -- $word {
            --cin - --cload {
                if {[dict exists $options $word]} {
                    error "$word is given twice"
                }
                if {[llength $words] == 0} {
                    error "$word needs a capacitance"
                }
                set words [lassign $words value]
                set capacitance [effort::number $value $word]
                if {$capacitance <= 0} {
                    error "$word is $value; a capacitance must be above 0"
                }
                dict set options $word $capacitance
            }
            -* {
                error "unknown option \"$word\""
            }
            default {
                lappend stages [effort::stage $word]
            }
        }
    }
    foreach option {--cin --cload} {
        if {![dict exists $options $option]} {
            error "$option is missing"
        }
    }
    if {[llength $stages] == 0} {
        error "the path has no gates"
    }
    if {[llength $stages] > $most_stages} {
        error "the path has [llength $stages] gates, more than $most_stages"
    }
    list [dict get $options --cin] [dict get $options --cload] $stages
}

# Printed blocks of every path in a file
proc effort::read_paths {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read path file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set blocks {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[catch {effort::report {*}[effort::parse_path $words]} block]} {
            error "$path:$number: $block"
        }
        lappend blocks $block
    }
    if {[llength $blocks] == 0} {
        error "$path holds no path"
    }
    return [join $blocks \n\n]
}

# Least-delay figures and the printed block of one path
proc effort::report {cin cload stages} {
    variable most_stages
    set G 1.0
    set B 1.0
    set P 0.0
    set names {}
    set cells 0
    foreach stage $stages {
        lassign $stage name g p b uses_cells
        set G [expr {$G * $g}]
        set B [expr {$B * $b}]
        set P [expr {$P + $p}]
        lappend names $name
        set cells [expr {$cells || $uses_cells}]
    }
    set H [expr {$cload / $cin}]
    set F [expr {$G * $B * $H}]
    if {!($F < Inf)} {
        error "path effort of [join $names] overflows"
    }
    set count [llength $stages]
    set f [expr {$F ** (1.0 / $count)}]
    set D [expr {$count * $f + $P}]

    # input capacitances worked back from the load
    set inputs {}
    set loads {}
    set out $cload
    foreach stage [lreverse $stages] {
        lassign $stage name g p b
        set load [expr {$b * $out}]
        set out [expr {$g * $load / $f}]
        set inputs [linsert $inputs 0 $out]
        set loads [linsert $loads 0 $load]
    }

    # stage counts with inverters (p = 1) added
    set delays [dict create]
    for {set N $count} {$N <= $most_stages + 1} {incr N} {
        dict set delays $N [expr {$N * $F ** (1.0 / $N) + $P + ($N - $count) * 1.0}]
    }
    set best $count
    for {set N $count} {$N <= $most_stages} {incr N} {
        if {[dict get $delays $N] < [dict get $delays $best]} {
            set best $N
        }
    }
    set past [expr {$most_stages + 1}]
    if {$best == $most_stages && [dict get $delays $past] < [dict get $delays $best]} {
        error [format "path %s: the least delay lies past %d stages (D = %.3f at %d, %.3f at %d)" \
            [join $names] $most_stages [dict get $delays $best] $best [dict get $delays $past] $past]
    }

    set lines {}
    lappend lines "path [join $names], C_in [format %.6g $cin], C_load [format %.6g $cload]"
    if {$cells} {
        lappend lines [effort::widths_line]
    }
    lappend lines [format "path logical effort G = %.4f" $G]
    lappend lines [format "branching effort B = %.6g" $B]
    lappend lines [format "electrical effort H = %.6g" $H]
    lappend lines [format "path effort F = %.3f" $F]
    lappend lines [format "best stage effort f = %.3f over %d stages" $f $count]
    lappend lines [format "path delay D = %.3f tau (P = %.6g)" $D $P]

    set width [tcl::mathfunc::max 4 {*}[lmap name $names {string length $name}]]
    set row "%-5s  %-${width}s  %6s  %4s  %4s  %10s  %10s"
    lappend lines [format $row stage gate g p b C_in load]
    set index 0
    foreach stage $stages in $inputs load $loads {
        lassign $stage name g p b
        incr index
        lappend lines [format $row $index $name [format %.4f $g] [format %.4g $p] \
            [format %.4g $b] [format %.3f $in] [format %.3f $load]]
    }

    lappend lines "stage counts, with inverters (p = 1) added"
    set last [expr {min($most_stages, max($count + 3, $best + 1))}]
    for {set N $count} {$N <= $last} {incr N} {
        lappend lines [format "  N = %d  D = %.3f" $N [dict get $delays $N]]
    }
    lappend lines [format "best stage count N = %d, D = %.3f, f = %.3f" \
        $best [dict get $delays $best] [expr {$F ** (1.0 / $best)}]]
    return [join $lines \n]
}

proc effort::cells_table {} {
    variable cells
    set gamma [effort::read_gamma]
    set lines [list [effort::widths_line]]
    lappend lines "g = (n + p gamma)/(1 + gamma), with n and p an input's widths in unit devices"
    lappend lines "every cell takes gamma from inv_2 and its widths from its topology; its own CDL is not read"
    lappend lines "p is the number of inputs"
    set row "%-8s  %-6s  %-26s  %9s  %11s  %3s"
    lappend lines [format $row cell input "g formula" "g (drawn)" "g (gamma 2)" p]
    dict for {gate shape} $cells {
        set cell [lindex [split $gate :] 0]
        set input [lindex $shape 3]
        lappend lines [format $row $cell $input [effort::formula $shape] \
            [format %.4f [effort::hand_g $shape $gamma]] \
            [format %.4f [effort::hand_g $shape 2.0]] [lindex $shape 2]]
    }
    return [join $lines \n]
}

proc effort::main {arguments} {
    variable cdl
    if {$arguments in {--help -h}} {
        puts [effort::usage]
        return
    }

    # --cdl, --paths and --cells; the rest is one path
    set mode path
    set file ""
    set words {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word in {--paths --cells} && $mode ne "path"} {
            error "give one of --paths and --cells, once"
        }
        switch -- $word {
            --cdl - --paths {
                if {[llength $arguments] == 0} {
                    error "$word needs a file"
                }
                set arguments [lassign $arguments value]
                if {$word eq "--cdl"} {
                    set cdl [file normalize $value]
                } else {
                    set mode paths
                    set file $value
                }
            }
            --cells {
                set mode cells
            }
            default {
                lappend words $word
            }
        }
    }

    switch -- $mode {
        cells {
            if {[llength $words] > 0} {
                error "--cells takes no path: [join $words]"
            }
            puts [effort::cells_table]
        }
        paths {
            if {[llength $words] > 0} {
                error "--paths takes no path on the command line: [join $words]"
            }
            puts [effort::read_paths $file]
        }
        path {
            puts [effort::report {*}[effort::parse_path $words]]
        }
    }
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] == 0} {
        puts stderr [effort::usage]
        exit 1
    }
    if {[catch {effort::main $::argv} message]} {
        puts stderr "effort: $message"
        exit 1
    }
}
