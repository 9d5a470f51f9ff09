# Shared by the Magic scripts, sourced inside Magic

# Cells are read without file locks
# Magic opens a cell read-only while another Magic process holds its lock,
# and `lef write` then leaves out the LEF header and still exits 0. Parallel
# make runs the writers on the same cells at once.
locking disable

# Arguments after the script
# Magic passes its whole command line in argv, so we look for the script
# there and take what follows it.
proc script_arguments {script} {
    set target [file normalize $script]
    set index 0
    foreach word $::argv {
        if {[file normalize $word] eq $target} {
            return [lrange $::argv [expr {$index + 1}] end]
        }
        incr index
    }
    error "cannot find $script on the command line"
}

# Path relative to the repository, for messages and headers
set repository_root [file dirname [file dirname [file normalize [info script]]]]

proc repository_path {path} {
    set root $::repository_root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Magic's messages during one command
# Magic prints through Tcl's standard channels, so a channel transform can
# collect what it says. The text is printed again afterwards for the log.
namespace eval capture {
    variable text ""

    proc transform {command channel args} {
        variable text
        switch -- $command {
            initialize {
                return {initialize finalize write}
            }
            write {
                append text [lindex $args 0]
            }
        }
        return ""
    }
}

proc capture_output {script} {
    set capture::text ""
    chan push stdout capture::transform
    chan push stderr capture::transform
    try {
        uplevel 1 $script
    } finally {
        chan pop stderr
        chan pop stdout
        puts -nonewline $capture::text
    }
    return $capture::text
}

# Load one cell and refuse what Magic would accept quietly
# Magic creates an empty cell for a missing file, and again for a file that
# fails to parse (keeping whatever it read before the fault), and reports
# neither as a Tcl error. Of two files of one cell name it keeps the first
# and only logs the second.
proc load_cell {mag} {
    set cell [file rootname [file tail $mag]]
    set shown [repository_path $mag]

    if {[file extension $mag] ne ".mag"} {
        error "$cell: $shown is not a .mag file"
    }
    if {![file isfile $mag]} {
        error "$cell: $shown is missing"
    }

    set channel [open $mag r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "$cell: $shown is not a Magic layout (its first line is not \"magic\")"
    }
    if {[lsearch -exact $lines "tech [tech name]"] < 0} {
        if {[tech name] eq "minimum"} {
            error "$cell: [fallback_tech $lines]"
        }
        error "$cell: $shown is not drawn in tech [tech name]"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "$cell: $shown is truncated (no \"<< end >>\" line)"
    }

    # Another file of this name in memory
    # Loading by path would quietly switch to the cell that Magic holds.
    if {[cellname list exists $cell] ne "0"} {
        set held [held_file $cell]
        if {$held eq ""} {
            error "$cell: Magic already holds a cell $cell that was not read from a file, so $shown cannot be read"
        }
        if {$held ne [file normalize $mag]} {
            error [name_clash $cell $cell $mag $held]
        }
    }

    # Subcells are read only when the tree is expanded, so expand it here and
    # fold it again, as selections and queries differ on an expanded tree
    set said [split [capture_output {
        load [file rootname [file normalize $mag]]
        select top cell
        expand
        unexpand
        select clear
    }] \n]
    set fault [lsearch -glob $said "*contained format error*"]
    if {$fault >= 0 || [lsearch -exact $said "Creating new cell"] >= 0} {
        set reason [string trim [lindex $said [expr {$fault - 1}]]]
        error "$cell: Magic could not parse $shown ($reason)"
    }
    # Cells met again while reading
    # Magic names the folder that it holds a cell from and the folder where it
    # met the cell again. A use line without a path gives the parent's folder,
    # which is no clash while no file of that name lies there. Of two files
    # under one git commit Magic reads only the first and calls them equal.
    foreach line $said {
        if {[regexp {^File "(.*)":  The cell was already read and points to conflicting location "(.*)"\.$} \
                $line -> asked held]} {
            set name [file tail $asked]
            set asked [file dirname $asked]
            set held [file dirname $held]
        } elseif {![regexp {^Duplicate cell in \S+:  Instance of cell (\S+) is from path (.*) but cell was previously read from (.*)\.$} \
                $line -> name asked held]
                && ![regexp {^Cells (\S+) in (.*) and (.*) have matching git repository commits and can be considered equivalent\.$} \
                $line -> name held asked]} {
            continue
        }
        if {$held eq "the current directory"} {
            set held [pwd]
        }
        set asked [file normalize [file join $asked $name.mag]]
        set held [file normalize [file join $held $name.mag]]
        if {[file isfile $asked] && $asked ne $held} {
            error [name_clash $cell $name $asked $held]
        }
    }
    set renamed [lsearch -inline -glob $said "Cell name conflict:*"]
    if {$renamed ne ""} {
        error "$cell: Magic met two cells of one name while reading $shown ([string trim $renamed])"
    }
    set unread [lsearch -glob $said "*couldn't be read*"]
    if {$unread >= 0} {
        error "$cell: a cell that $shown uses did not load ([string trim [lindex $said $unread]])"
    }
    if {[cellname list window] ne $cell} {
        error "$cell: $shown did not load (Magic shows [cellname list window])"
    }

    # Subcells that Magic could not find
    # Only the first parent of a missing cell gets the "couldn't be read"
    # line; a later parent finds the empty stand-in flagged not-found.
    set lost {}
    set seen {}
    set waiting [list $cell]
    while {[llength $waiting] > 0} {
        set waiting [lassign $waiting parent]
        foreach child [cellname list children $parent] {
            if {$child in $seen} {
                continue
            }
            lappend seen $child
            if {"not-found" in [cellname flags $child]} {
                lappend lost $child
            } else {
                lappend waiting $child
            }
        }
    }
    if {[llength $lost] > 0} {
        error "$cell: $shown uses [join [lsort $lost] {, }], which Magic could not find"
    }

    select top cell
    select area
    set paint [lindex [what -list] 0]
    select clear
    if {[llength $paint] == 0} {
        error "$cell: $shown has no geometry"
    }

    set bbox [property FIXED_BBOX]
    if {[llength $bbox] != 4} {
        error "$cell: $shown has no FIXED_BBOX property"
    }
    foreach value $bbox {
        if {![regexp {^-?[0-9]+$} $value]} {
            error "$cell: $shown has an unreadable FIXED_BBOX ($bbox)"
        }
    }
    lassign $bbox left bottom right top
    if {$right <= $left || $top <= $bottom} {
        error "$cell: $shown has an empty FIXED_BBOX ($bbox)"
    }

    return $cell
}

# The .mag file that Magic holds for a cell name, or "" for a cell made in
# memory. Magic prints the folder rather than returning it.
proc held_file {name} {
    set folder [string trim [capture_output {cellname filepath $name}]]
    if {$folder eq "" || $folder eq "default"} {
        return ""
    }
    return [file normalize [file join $folder $name.mag]]
}

proc name_clash {cell name asked held} {
    return "$cell: two files of cell $name in one run: [repository_path $asked], and\
        [repository_path $held], which Magic read first"
}

# Why Magic has its fallback tech "minimum" rather than the layout's own
# Magic overwrites the "c" of -rcfile in its argv with a NUL, which is put
# back before the word is matched.
proc fallback_tech {lines} {
    set drawn [lindex [lsearch -inline -regexp $lines {^tech \S+$}] 1]
    if {$drawn eq ""} {
        return "Magic loaded its fallback tech minimum ([tech filename]), and the layout names no tech"
    }
    set said "Magic loaded its fallback tech minimum ([tech filename]), so the kit's setup for tech $drawn was not read"

    set rcfile ""
    set index 0
    foreach word $::argv {
        if {[string map [list \0 c] $word] in {-rc -rcfile}} {
            set rcfile [lindex $::argv [expr {$index + 1}]]
            break
        }
        incr index
    }
    if {$rcfile eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            return "$said, and Magic was given no -rcfile"
        }
        set kit [file join $::env(PDK_ROOT) $drawn libs.tech magic $drawn.magicrc]
        return "$said, as Magic was given no -rcfile (the kit's magicrc under PDK_ROOT is $kit)"
    }
    if {![file isfile $rcfile]} {
        return "$said: the magicrc $rcfile is missing"
    }
    return "$said: the magicrc $rcfile loaded no tech $drawn"
}

# Views of the cell in the window: a block's GDS, and LEF
# Hierarchical and array fix-up shapes stay off, as in the routed block's GDS.
proc write_block_gds {gds} {
    cif *hier write disable
    cif *array write disable
    gds write $gds
    check_gds $gds [cellname list window]
}

# Only the top layer of each pin, as in the kit's LEF, under a header line
proc write_lef {lef header} {
    set cell [cellname list window]
    set raw [file normalize [file rootname [file tail $lef]].raw.lef]
    file delete $raw
    lef write $raw -toplayer
    if {![file isfile $raw]} {
        error "$cell: Magic wrote no LEF"
    }
    set channel [open $raw r]
    set body [read $channel]
    close $channel
    check_lef_text $body $cell

    set channel [open $lef w]
    puts $channel $header
    puts -nonewline $channel $body
    close $channel
    file delete $raw
}

# Magic's LEF: the header, the cell's macro and END LIBRARY
# Magic writes the header only for its edit cell, and a cell that it opened
# read-only is never the edit cell.
proc check_lef_text {text cell} {
    set lines [lmap line [split $text \n] {string trim $line}]
    set macros [lsearch -all -regexp $lines {^MACRO\s}]
    set start [expr {[llength $macros] > 0 ? [lindex $macros 0] : [llength $lines]}]

    set missing {}
    foreach keyword {VERSION NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS} {
        if {[lsearch -regexp [lrange $lines 0 $start-1] "^$keyword\\s"] < 0} {
            lappend missing $keyword
        }
    }
    if {[llength $missing] > 0} {
        error "$cell: the LEF that Magic wrote has no [join $missing {, }] line in its header\
            (Magic leaves the header out when it opens a cell read-only)"
    }

    set named [lmap index $macros {lindex $lines $index}]
    if {$named ne [list "MACRO $cell"]} {
        if {[llength $named] == 0} {
            error "$cell: the LEF that Magic wrote has no MACRO"
        }
        error "$cell: the LEF that Magic wrote has [join $named {, }] where it should have MACRO $cell alone"
    }
    if {[lsearch -exact [lrange $lines $start end] "END $cell"] < 0} {
        error "$cell: the LEF that Magic wrote has no END $cell"
    }
    set last [lsearch -inline -not -exact [lreverse $lines] ""]
    if {$last ne "END LIBRARY"} {
        error "$cell: the LEF that Magic wrote does not end with END LIBRARY"
    }
}

# Written GDS: a structure named after the cell, and ENDLIB at the end
# Each record is a 2-byte big-endian length that counts its 4-byte head, a
# record type and a data type. A name is padded with a NUL to even length.
proc check_gds {gds cell} {
    set shown [repository_path $gds]
    if {![file isfile $gds] || [file size $gds] == 0} {
        error "$cell: Magic wrote no GDS to $shown"
    }
    set channel [open $gds r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set size [string length $data]

    # HEADER is 6 bytes, with a 2-byte integer
    if {$size < 6 || [binary scan $data Sucucu length type datatype] != 3
            || $length != 6 || $type != 0x00 || $datatype != 0x02} {
        error "$cell: $shown is not a GDS stream (it does not begin with a HEADER record)"
    }

    set structures {}
    set offset 0
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "$cell: $shown is truncated (a record head at byte $offset runs past the end at byte $size)"
        }
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            error "$cell: $shown is garbled (the record at byte $offset gives a length of $length bytes)"
        }
        if {$offset + $length > $size} {
            error "$cell: $shown is truncated (the record at byte $offset of $length bytes runs past the end at byte $size)"
        }
        if {$type == 0x06} {
            set name [string range $data $offset+4 [expr {$offset + $length - 1}]]
            lappend structures [string trimright $name \0]
        }
        incr offset $length
        if {$type == 0x04} {
            set ended 1
            break
        }
    }
    if {!$ended} {
        error "$cell: $shown ends without an ENDLIB record"
    }
    if {$offset < $size} {
        error "$cell: $shown has [expr {$size - $offset}] bytes after its ENDLIB record"
    }
    if {$cell ni $structures} {
        error "$cell: $shown holds no structure $cell (it holds [join [lsort $structures] {, }])"
    }
}

# Magic writes a subcell's folder relative to the repository on its use
# line, where a reader looks for it beside the saved cell, so the folder is
# dropped and readers find the subcell on their search path
proc drop_use_folders {mag} {
    set channel [open $mag r]
    set lines [split [read $channel] \n]
    close $channel
    foreach index [lsearch -all -regexp $lines {^use }] {
        lset lines $index [lrange [lindex $lines $index] 0 2]
    }
    set channel [open $mag w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}
