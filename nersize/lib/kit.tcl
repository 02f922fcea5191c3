# The IHP SG13G2 kit as ngspice sees it

namespace eval ::nersize::kit {
    variable name ihp-sg13g2
}

proc ::nersize::kit::root {} {
    variable name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, it must name the folder of the process kits"
    }
    set root [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory [file join $root libs.tech ngspice]]} {
        error "no $name kit under $::env(PDK_ROOT)"
    }
    return $root
}

proc ::nersize::kit::models {} {
    return [file join [root] libs.tech ngspice models]
}

# The kit's OSDI lines with PDK_ROOT and PDK written out, so that a run folder
# needs neither variable nor HOME.
proc ::nersize::kit::osdi_files {} {
    variable name
    set path [file join [root] libs.tech ngspice .spiceinit]
    if {![file readable $path]} {error "the kit's start-up file $path cannot be read"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set files {}
    foreach {-> file} [regexp -all -inline -line {^\s*osdi\s+'?([^'\s]+)'?\s*$} $text] {
        set file [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $name] $file]
        if {![file readable $file]} {error "OSDI file $file named by $path cannot be read"}
        lappend files $file
    }
    if {![llength $files]} {error "the kit's start-up file $path names no OSDI file"}
    return $files
}

proc ::nersize::kit::spiceinit {} {
    set lines [list "* ngspice start-up for the [set [namespace current]::name] kit, written by nersize"]
    lappend lines "set num_threads=1"
    lappend lines "setcs sourcepath = ( \$sourcepath [models] )"
    foreach file [osdi_files] {
        lappend lines "osdi '$file'"
    }
    return "[join $lines \n]\n"
}

# Model sections of one corner of a limits file
proc ::nersize::kit::corner_lines {corner} {
    set models [models]
    set lines {}
    foreach {file key prefix} {cornerMOShv.lib process mos cornerRES.lib res res cornerCAP.lib cap cap} {
        if {![dict exists $corner $key]} {
            error "corner [dict get $corner name] has no $key"
        }
        lappend lines ".lib [file join $models $file] ${prefix}_[dict get $corner $key]"
    }
    return $lines
}

# The first kit other than ours that a text names by its libs.tech or libs.ref path
proc ::nersize::kit::foreign {text} {
    variable name
    foreach {-> kit} [regexp -all -inline {([A-Za-z0-9_.+-]+)/libs\.(?:tech|ref)\M} $text] {
        if {$kit ne $name} {return $kit}
    }
    return ""
}

proc ::nersize::kit::refuse_foreign {path text} {
    variable name
    set kit [foreign $text]
    if {$kit ne ""} {
        error "$path names the kit $kit, and nersize serves $name only"
    }
}
