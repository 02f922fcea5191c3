# Runs every tests/*.test in one interpreter and closes with the plain count line.

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set ::root [file dirname $tests]
lappend auto_path [file join $::root nersize]
configure -testdir $tests -singleproc 1 -verbose {start pass error}

source [file join $tests decks.tcl]
source [file join $tests lone.tcl]
source [file join $tests magic_stubs.tcl]

foreach file [lsort [glob -directory $tests *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
