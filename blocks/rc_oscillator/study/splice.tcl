# A block's schematic netlist with one cell's subcircuit taken from another
# netlist, such as the cell's extraction, written to standard output
#   tclsh splice.tcl BLOCK CELL CELL_NETLIST

proc read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {error "$path cannot be read"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# first and last line of the only subcircuit named cell, and its ports
proc find_subckt {lines cell path} {
    set found {}
    set start -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$start >= 0} {error "$path: .subckt inside the subcircuit on line [expr {$start + 1}]"}
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set start $index
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            }
        } elseif {$head eq ".ends" && $start >= 0} {
            lappend found [list $start $index $ports]
            set start -1
        }
        incr index
    }
    if {$start >= 0} {error "$path: the subcircuit $cell has no .ends"}
    if {[llength $found] != 1} {error "$path holds [llength $found] subcircuits named $cell, not one"}
    return [lindex $found 0]
}

proc splice {block cell part} {
    set block_lines [read_lines $block]
    set part_lines [read_lines $part]
    lassign [find_subckt $block_lines $cell $block] first last ports
    lassign [find_subckt $part_lines $cell $part] part_first part_last part_ports
    if {[string toupper $ports] ne [string toupper $part_ports]} {
        error "$part gives $cell the ports $part_ports, and $block $ports"
    }
    return [join [concat [lrange $block_lines 0 $first-1] \
        [list "* $cell from [file tail $part]"] \
        [lrange $part_lines $part_first $part_last] \
        [lrange $block_lines $last+1 end]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3} {
        puts stderr "usage: tclsh splice.tcl BLOCK CELL CELL_NETLIST"
        exit 2
    }
    if {[catch {splice {*}$argv} text]} {
        puts stderr "error: $text"
        exit 1
    }
    puts $text
}
