# The splice of one cell's subcircuit into a block's netlist (blocks/rc_oscillator/study/splice.tcl)

proc splice_run {args} {
    set script [file join $::root blocks rc_oscillator study splice.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} $output {}]
    list $status [string map [list [file join $::root tests cases]/ ""] $output]
}

proc splice_case {name} {
    file join $::root tests cases $name.spice
}

test splice-replace "the cell's subcircuit is replaced, every other line kept in place" -body {
    lindex [splice_run [splice_case splice_block] inner [splice_case splice_inner]] 1
} -result {** stand-in block: two cells and the top
.subckt top VDD VSS OUT
x1 VDD VSS n1 inner
x2 n1 OUT VSS other
.ends
* inner from splice_inner.spice
.subckt inner A B C
r1 A C 10.1k
r2 C B 10.2k
c9 C 0 1f
.ends inner
.subckt other IN OUT VSS
r3 IN OUT 1k
c1 OUT VSS 1p
.ends}

test splice-last "a cell at the end of the block" -body {
    lindex [split [lindex [splice_run [splice_case splice_block] other [splice_case splice_block]] 1] \n] end-4
} -result {* other from splice_block.spice}

test splice-ports "ports in another order are refused" -body {
    splice_run [splice_case splice_block] inner [splice_case splice_inner_ports]
} -result {1 {error: splice_inner_ports.spice gives inner the ports A C B, and splice_block.spice A B C}}

test splice-missing-cell "a netlist without the cell is refused" -body {
    splice_run [splice_case splice_block] inner [splice_case splice_block_none]
} -result {1 {error: splice_block_none.spice cannot be read}}

test splice-no-such-cell "a cell the block does not hold is refused" -body {
    splice_run [splice_case splice_block] nokit [splice_case splice_inner]
} -result {1 {error: splice_block.spice holds 0 subcircuits named nokit, not one}}

test splice-twice "a cell defined twice is refused" -body {
    splice_run [splice_case splice_block] inner [splice_case splice_twice]
} -result {1 {error: splice_twice.spice holds 2 subcircuits named inner, not one}}

test splice-open "a subcircuit without .ends is refused" -body {
    splice_run [splice_case splice_block] inner [splice_case splice_inner_open]
} -result {1 {error: splice_inner_open.spice: the subcircuit inner has no .ends}}

test splice-usage "two arguments are refused" -body {
    splice_run [splice_case splice_block] inner
} -result {1 {usage: tclsh splice.tcl BLOCK CELL CELL_NETLIST}}
