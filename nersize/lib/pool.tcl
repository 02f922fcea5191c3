# ngspice run pool with its cache

package require sha256

namespace eval ::nersize::pool {
    variable started 0
    variable digests {}
    variable digest_file ""
}

proc ::nersize::pool::jobs {} {
    if {[info exists ::env(NERSIZE_JOBS)] && $::env(NERSIZE_JOBS) ne ""} {
        set jobs $::env(NERSIZE_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "NERSIZE_JOBS must be a whole number of at least 1, not '$jobs'"
        }
        return $jobs
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        error "the number of cores cannot be read, set NERSIZE_JOBS"
    }
    return $cores
}

# Model digests
#
# tcllib hashes in pure Tcl here, about 2 s for one OSDI file, so each file is
# digested once and its digest is kept on disk by path, size and time, in one
# store that every cache folder shares.

proc ::nersize::pool::load_digests {path} {
    variable digests
    variable digest_file
    set path [file normalize $path]
    if {$path eq $digest_file} return
    set digest_file $path
    set digests {}
    if {![file exists $path]} return
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 4} {
            lassign $line file size time digest
            dict set digests $file [list $size $time $digest]
        }
    }
    close $channel
}

proc ::nersize::pool::digest {store file} {
    variable digests
    variable digest_file
    load_digests $store
    set file [file normalize $file]
    if {![file readable $file]} {error "model file $file cannot be read"}
    set size [file size $file]
    set time [file mtime $file]
    if {[dict exists $digests $file]} {
        lassign [dict get $digests $file] known_size known_time digest
        if {$known_size == $size && $known_time == $time} {return $digest}
    }
    set digest [::sha2::sha256 -hex -filename $file]
    dict set digests $file [list $size $time $digest]
    file mkdir [file dirname $digest_file]
    set channel [open $digest_file a]
    puts $channel [list $file $size $time $digest]
    close $channel
    return $digest
}

# Files that a deck reads through .lib and .include, followed into the kit's
# own files. Every section of a library is followed, which can only widen the key.
proc ::nersize::pool::model_files {text} {
    set search [list [::nersize::kit::models]]
    set found {}
    set queue [list $text]
    set count 0
    while {[llength $queue]} {
        if {[incr count] > 1000} {error "more than 1000 model files are included"}
        set queue [lassign $queue text]
        # '.lib NAME' alone opens a section of a library, so a reference has two words
        set references [regexp -all -inline -line -nocase {^[ \t]*\.lib[ \t]+['"]?([^'"\s]+)['"]?[ \t]+\S} $text]
        lappend references {*}[regexp -all -inline -line -nocase {^[ \t]*\.inc(?:lude)?[ \t]+['"]?([^'"\s]+)} $text]
        foreach {-> file} $references {
            set path ""
            if {[file pathtype $file] eq "absolute"} {
                set path $file
            } else {
                foreach folder $search {
                    if {[file exists [file join $folder $file]]} {
                        set path [file join $folder $file]
                        break
                    }
                }
            }
            if {$path eq "" || ![file readable $path]} {error "included file $file cannot be found"}
            set path [file normalize $path]
            if {$path in $found} continue
            lappend found $path
            lappend search [file dirname $path]
            set channel [open $path]
            lappend queue [read $channel]
            close $channel
        }
    }
    return $found
}

proc ::nersize::pool::key {store text} {
    set parts [list $text]
    foreach file [concat [::nersize::kit::osdi_files] [model_files $text]] {
        lappend parts "$file [digest $store $file]"
    }
    return [::sha2::sha256 -hex [encoding convertto utf-8 [join $parts \n]]]
}

# Output reading

# refuse is a list of pattern and reason pairs, each an error where a line of
# the output contains the pattern.
proc ::nersize::pool::figures {deck output wanted {refuse {}}} {
    foreach line [split $output \n] {
        if {[regexp -nocase {\merror\M} $line]} {
            error "$deck: ngspice reports '[string trim $line]'"
        }
        foreach {pattern reason} $refuse {
            if {[string first $pattern $line] >= 0} {
                error "$deck: $reason ('[string trim $line]')"
            }
        }
    }
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $output] {
        dict set figures $name $value
    }
    set result {}
    foreach name $wanted {
        if {![dict exists $figures $name]} {error "$deck: no figure $name in the output"}
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$deck: figure $name reads '$value', which is not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc ::nersize::pool::refused {run} {
    if {[dict exists $run refuse]} {return [dict get $run refuse]}
    return {}
}

# Workers

proc ::nersize::pool::start {state worker run} {
    variable started
    upvar #0 $state pool
    set folder [dict get $pool folders $worker]
    set deck [file join $folder [dict get $run name].sp]
    set channel [open $deck w]
    puts -nonewline $channel [dict get $run deck]
    close $channel
    set command [list | env -C $folder HOME=$folder PDK=$::nersize::kit::name \
        ngspice -b [file tail $deck] < /dev/null 2>@1]
    set pipe [open $command r]
    incr started
    fconfigure $pipe -blocking 0
    dict set pool busy $pipe [list $worker $run $deck {}]
    fileevent $pipe readable [list ::nersize::pool::readable $state $pipe]
}

proc ::nersize::pool::readable {state pipe} {
    upvar #0 $state pool
    lassign [dict get $pool busy $pipe] worker run deck output
    append output [read $pipe]
    if {![eof $pipe]} {
        dict set pool busy $pipe [list $worker $run $deck $output]
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message options]
    dict unset pool busy $pipe
    set log [file rootname $deck].out
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    set name [dict get $run name]
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "ngspice exited with status [lindex $code 2]"
            set said [lsearch -inline -regexp [split $output \n] {(?i)\merror\M}]
            if {$said ne ""} {append reason " ('[string trim $said]')"}
        } else {
            set reason "ngspice failed: $message"
        }
        dict set pool errors $name "$deck: $reason, see $log"
    } elseif {[catch {figures $deck $output [dict get $run figures] [refused $run]} figures]} {
        dict set pool errors $name $figures
    } else {
        dict set pool results $name $figures
        set channel [open [dict get $pool cached $name] w]
        puts -nonewline $channel $output
        close $channel
    }
    dict lappend pool idle $worker
    progress $state
    dispatch $state
}

proc ::nersize::pool::progress {state} {
    upvar #0 $state pool
    dict incr pool done
    puts "[dict get $pool job]: [dict get $pool done] of [dict get $pool planned] runs done"
    flush stdout
}

proc ::nersize::pool::dispatch {state} {
    upvar #0 $state pool
    while {[llength [dict get $pool idle]] && [llength [dict get $pool queue]]} {
        set queue [lassign [dict get $pool queue] run]
        dict set pool queue $queue
        set idle [lassign [dict get $pool idle] worker]
        dict set pool idle $idle
        # a deck that cannot be started counts as a failed run
        if {[catch {start $state $worker $run} message]} {
            dict set pool errors [dict get $run name] "[dict get $run name]: $message"
            dict lappend pool idle $worker
            progress $state
        }
    }
    if {![dict size [dict get $pool busy]] && ![llength [dict get $pool queue]]} {
        set ::nersize::pool::finished($state) 1
    }
}

# Runs a list of {name deck figures} dicts under build/nersize/JOB and returns
# name -> figures. Any failed run is an error that names its deck.
proc ::nersize::pool::run {job runs args} {
    set outcome [outcomes $job $runs {*}$args]
    set errors [dict values [dict get $outcome failed]]
    if {[llength $errors]} {
        error "$job: [llength $errors] of [llength $runs] runs failed\n[join $errors \n]"
    }
    return [dict get $outcome results]
}

# As run, but a failed run is kept as name -> message beside the results
proc ::nersize::pool::outcomes {job runs args} {
    set options [dict merge [dict create -build build/nersize \
        -cache [file join build nersize cache] -digests [file join build nersize digests]] $args]
    foreach key [dict keys $options] {
        if {$key ni {-jobs -build -cache -digests}} {error "unknown option $key"}
    }
    if {[dict exists $options -jobs]} {
        set jobs [dict get $options -jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "-jobs must be a whole number of at least 1, not '$jobs'"
        }
    } else {
        set jobs [jobs]
    }
    set cache [dict get $options -cache]
    set store [dict get $options -digests]
    file mkdir $cache

    set names {}
    foreach run $runs {
        foreach key {name deck figures} {
            if {![dict exists $run $key]} {error "run without $key"}
        }
        if {[llength [refused $run]] % 2} {error "run [dict get $run name]: refuse is not a list of pattern and reason pairs"}
        set name [dict get $run name]
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {error "run name '$name' is not a plain file name"}
        if {$name in $names} {error "run $name is planned twice"}
        lappend names $name
    }

    set state ::nersize::pool::state[incr ::nersize::pool::count]
    upvar #0 $state pool
    set pool [dict create job $job planned [llength $runs] done 0 queue {} idle {} \
        busy {} results {} errors {} cached {} folders {}]
    puts "$job: [llength $runs] runs planned"
    flush stdout

    foreach run $runs {
        set name [dict get $run name]
        set text [dict get $run deck]
        set output [file join $cache [key $store $text].out]
        dict set pool cached $name $output
        if {[file exists $output]} {
            set channel [open $output]
            set saved [read $channel]
            close $channel
            if {[catch {figures $output $saved [dict get $run figures] [refused $run]} figures]} {
                dict set pool errors $name $figures
            } else {
                dict set pool results $name $figures
            }
            progress $state
        } else {
            dict lappend pool queue $run
        }
    }

    set workers [expr {min($jobs, max(1, [llength [dict get $pool queue]]))}]
    set spiceinit [::nersize::kit::spiceinit]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set folder [file normalize [file join [dict get $options -build] $job w$worker]]
        file mkdir $folder
        set channel [open [file join $folder .spiceinit] w]
        puts -nonewline $channel $spiceinit
        close $channel
        dict set pool folders $worker $folder
        dict lappend pool idle $worker
    }

    set ::nersize::pool::finished($state) 0
    dispatch $state
    if {!$::nersize::pool::finished($state)} {
        vwait ::nersize::pool::finished($state)
    }
    unset ::nersize::pool::finished($state)

    set outcome [dict create results [dict get $pool results] failed [dict get $pool errors]]
    unset pool
    return $outcome
}
