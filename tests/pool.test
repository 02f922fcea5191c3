package require nersize

proc pool_deck {name} {
    set channel [open [file join $::root tests cases pool_$name.sp]]
    set text [read $channel]
    close $channel
    return $text
}

# Each job gets build/tests/pool/JOB, emptied first, with its cache inside
proc pool_folder {job} {
    set folder [file join $::root build tests pool $job]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc pool_run {job runs args} {
    set folder [file join $::root build tests pool $job]
    ::nersize::pool::run $job $runs -build [file dirname $folder] \
        -cache [file join $folder cache] {*}$args
}

proc pool_worker_deck {job name} {
    file join $::root build tests pool $job w1 $name.sp
}

# kit and HOME
test pool-dr4 "DR-4: the IHP models load whatever HOME and PDK the caller has" -setup {
    set folder [pool_folder dr4]
    set saved {}
    foreach variable {HOME PDK} {
        if {[info exists ::env($variable)]} {dict set saved $variable $::env($variable)}
    }
    set ::env(HOME) [file join $folder home]
    file mkdir $::env(HOME)
    set ::env(PDK) sky130A
} -body {
    set results [pool_run dr4 [list [dict create name nmos deck [pool_deck nmos] figures id]] -jobs 1]
    set id [dict get $results nmos id]
    expr {$id > 1e-6 && $id < 1e-3}
} -cleanup {
    foreach variable {HOME PDK} {
        if {[dict exists $saved $variable]} {
            set ::env($variable) [dict get $saved $variable]
        } else {
            unset -nocomplain ::env($variable)
        }
    }
} -result 1

# failed runs
test pool-unknown-model "a deck that ngspice rejects fails with its path" -setup {
    pool_folder unknown-model
} -body {
    pool_run unknown-model [list [dict create name rejected deck [pool_deck unknown_model] figures id]] -jobs 1
} -returnCodes error -match glob -result "*[pool_worker_deck unknown-model rejected]: ngspice exited with status 1*"

# ngspice exits 0 here and only says Error in its output
test pool-syntax "a deck with a syntax error fails with its path" -setup {
    pool_folder syntax
} -body {
    pool_run syntax [list [dict create name rejected deck [pool_deck syntax] figures id]] -jobs 1
} -returnCodes error -match glob -result "*[pool_worker_deck syntax rejected]: ngspice reports*"

test pool-garbage "a figure printed as a word fails" -setup {
    pool_folder garbage
} -body {
    pool_run garbage [list [dict create name garbage deck [pool_deck garbage] figures id]] -jobs 1
} -returnCodes error -match glob -result "*[pool_worker_deck garbage garbage]: figure id reads 'garbage'*"

test pool-missing "a figure that the deck never prints fails" -setup {
    pool_folder missing
} -body {
    pool_run missing [list [dict create name missing deck [pool_deck nmos] figures {id gm}]] -jobs 1
} -returnCodes error -match glob -result "*[pool_worker_deck missing missing]: no figure gm*"

test pool-quit "a deck that exits 1 after its figure fails" -setup {
    pool_folder quit
} -body {
    pool_run quit [list [dict create name quit deck [pool_deck quit] figures id]] -jobs 1
} -returnCodes error -match glob -result "*[pool_worker_deck quit quit]: ngspice exited with status 1*"

# cache
test pool-cache "a cached deck starts no ngspice, a changed one starts one" -setup {
    pool_folder cache
} -body {
    set deck [pool_deck nmos]
    set changed [string map {"vg g 0 dc 1.2" "vg g 0 dc 1.3"} $deck]
    set first [pool_run cache [list [dict create name nmos deck $deck figures id]]]
    set before $::nersize::pool::started
    set second [pool_run cache [list [dict create name nmos deck $deck figures id]]]
    set rerun [expr {$::nersize::pool::started - $before}]
    set before $::nersize::pool::started
    pool_run cache [list [dict create name nmos deck $deck figures id] \
        [dict create name changed deck $changed figures id]]
    list $rerun [expr {$first eq $second}] [expr {$::nersize::pool::started - $before}]
} -result {0 1 1}

# order of finishing
# The slow deck takes about 20 times as long as the fast one, so with two workers
# the fast run finishes first whichever is listed first.
foreach {job order} {order-slow-first {slow fast} order-fast-first {fast slow}} {
    test pool-$job "two runs come back under their own names, listed $order" -setup {
        pool_folder $job
    } -body {
        set runs {}
        foreach name $order {
            lappend runs [dict create name $name deck [pool_deck [dict get {slow slow fast nmos} $name]] \
                figures {id vgs}]
        }
        set results [pool_run $job $runs -jobs 2]
        list [dict get $results fast vgs] [dict get $results slow vgs] \
            [expr {[dict get $results fast id] < [dict get $results slow id]}]
    } -result {1.2 2.0 1}
}

# run list
test pool-twice "two runs of one name fail before any run starts" -setup {
    pool_folder twice
} -body {
    set before $::nersize::pool::started
    set run [dict create name nmos deck [pool_deck nmos] figures id]
    set failed [catch {pool_run twice [list $run $run]} message]
    list $failed $message [expr {$::nersize::pool::started - $before}]
} -result {1 {run nmos is planned twice} 0}

test pool-slash "a run name with a slash fails before any run starts" -setup {
    pool_folder slash
} -body {
    set before $::nersize::pool::started
    set runs [list [dict create name nmos deck [pool_deck nmos] figures id] \
        [dict create name sub/nmos deck [pool_deck nmos] figures id]]
    set failed [catch {pool_run slash $runs} message]
    list $failed $message [expr {$::nersize::pool::started - $before}]
} -result {1 {run name 'sub/nmos' is not a plain file name} 0}

# With no worker the pool waits forever on an idle event loop. The idle callback
# releases that wait, so the case fails instead of hanging the suite.
test pool-jobs-option-0 "-jobs 0 is refused" -setup {
    pool_folder jobs-option-0
    set guard [after idle {
        foreach state [array names ::nersize::pool::finished] {
            set ::nersize::pool::finished($state) 1
        }
    }]
} -body {
    pool_run jobs-option-0 [list [dict create name nmos deck [pool_deck nmos] figures id]] -jobs 0
} -cleanup {
    after cancel $guard
} -returnCodes error -match glob -result *jobs*

# NERSIZE_JOBS
foreach {value} {0 abc} {
    test pool-jobs-$value "NERSIZE_JOBS=$value is refused" -setup {
        set saved [array get ::env NERSIZE_JOBS]
        set ::env(NERSIZE_JOBS) $value
    } -body {
        ::nersize::pool::jobs
    } -cleanup {
        unset ::env(NERSIZE_JOBS)
        array set ::env $saved
    } -returnCodes error -result "NERSIZE_JOBS must be a whole number of at least 1, not '$value'"
}

test pool-option "an unknown option of the pool is an error" -body {
    ::nersize::pool::run unknown-option {} -workers 2
} -returnCodes error -result {unknown option -workers}
