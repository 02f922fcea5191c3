# Command line

namespace eval ::nersize::main {
    variable usage {usage: nersize check PROBLEM [-pending FILE] [-report FOLDER]}
}

proc ::nersize::main::main {arguments} {
    variable usage
    set command [lindex $arguments 0]
    if {$command ni {check}} {
        puts stderr $usage
        return 2
    }
    if {[catch {check [lrange $arguments 1 end]} status]} {
        if {$status eq "usage"} {
            puts stderr $usage
            return 2
        }
        puts stderr "nersize: error: $status"
        return 1
    }
    return $status
}

proc ::nersize::main::check {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {error usage}
    set options [dict create -pending signoff/pending -report [file join build nersize check]]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {error usage}
        dict set options $key $value
    }
    set pending_file [dict get $options -pending]
    if {[lsearch -exact $arguments -pending] > 0 && ![file readable $pending_file]} {
        error "pending list $pending_file cannot be read"
    }
    set problem [::nersize::problem::read [lindex $arguments 0]]

    # the geometric rule needs no run, so its failures show whatever the runs do
    set geometric [::nersize::check::geometric $problem]
    foreach entry $geometric {
        foreach message [dict get $entry messages] {puts "matched group: $message"}
    }
    set result [::nersize::check::run $problem]
    dict set result geometric $geometric
    set verdict [::nersize::check::verdict $result [::nersize::check::pending $pending_file]]
    set folder [dict get $options -report]
    ::nersize::report::check $folder $problem $result $verdict

    foreach entry [dict get $result electrical] {
        if {[dict get $entry least] eq ""} continue
        puts [format "%-16s least margin %5.0f mV at %s" [dict get $entry device] \
            [expr {1000 * [dict get $entry least]}] [dict get $entry worst_corner]]
    }
    foreach message [dict get $verdict listed] {puts "rule fails, listed as pending: $message"}
    foreach message [dict get $verdict failed] {puts "rule failed: $message"}
    foreach message [dict get $verdict stale] {puts "stale pending row: $message"}
    foreach message [dict get $verdict undecided] {puts "run undecided: $message"}
    foreach message [dict get $verdict open] {puts "rule undecided: $message"}
    puts "report: [file join $folder report.md]"
    puts [::nersize::check::summary $result $verdict]
    if {[llength [dict get $verdict failed]] || [llength [dict get $verdict stale]]
            || [llength [dict get $verdict undecided]]} {
        return 1
    }
    return 0
}
