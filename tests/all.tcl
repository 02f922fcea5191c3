# Runs the test files that tcltest's -file and -notfile pick, in one interpreter, and closes with the plain count line.

package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set ::root [file dirname $tests]
lappend auto_path [file join $::root nersize]

# Any configure call with options turns off tcltest's own reading of argv, so we hand it over here.
configure -testdir $tests -singleproc 1 -verbose {start pass error}
if {[catch {configure {*}$argv} message]} {
    puts stderr "all.tcl: $message"
    exit 2
}

source [file join $tests decks.tcl]
source [file join $tests lone.tcl]
source [file join $tests magic_stubs.tcl]

# Test files by -file, less -notfile
set files {}
foreach pattern [configure -file] {
    lappend files {*}[glob -nocomplain -types f -directory [testsDirectory] -- $pattern]
}
set skipped_files {}
foreach pattern [configure -notfile] {
    lappend skipped_files {*}[glob -nocomplain -types f -directory [testsDirectory] -- $pattern]
}
set files [lmap file [lsort -unique $files] {
    if {$file in $skipped_files} continue
    set file
}]
if {![llength $files]} {
    puts stderr "all.tcl: no test file in [testsDirectory] matches -file {[configure -file]} less -notfile {[configure -notfile]}"
    exit 1
}

foreach file $files {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
