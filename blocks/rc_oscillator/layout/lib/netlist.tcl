namespace eval layout {}

# SPICE lengths come back in micrometres. A bare number is metres, as in
# SPICE, unless it is too large to be one.
proc layout::spice_um {text parameters} {
    set text [string trim [string tolower $text] "{}' "]
    if {[dict exists $parameters $text]} {
        set text [dict get $parameters $text]
    }
    if {![regexp {^([-+0-9.e]+)(meg|[fpnumk])?m?$} $text -> number suffix]} {
        error "cannot read length '$text'"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suffix]
    set metres [expr {$number * $scale}]
    if {$suffix eq "" && $metres >= 1e-3} {
        return [expr {double($number)}]
    }
    return [expr {$metres * 1e6}]
}

proc layout::read_subckt {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    # join continuation lines
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set parameters [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> body]} {
            foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $body] {
                dict set parameters [string tolower $key] [string tolower $value]
            }
        }
    }

    set devices [dict create]
    set inside 0
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line [regsub {\s*[;$].*$} $line ""]
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line "="]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^[xm]} $first]} continue

        set nodes {}
        set values [dict create w 1u l 1u ng 1 m 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[llength $nodes] != 4} {
            error "[lindex $words 0]: expected four terminals, found '$nodes'"
        }
        lassign $nodes drain gate source bulk
        if {[dict exists $values nf] && ![dict exists $values ng]} {
            dict set values ng [dict get $values nf]
        }
        set device [dict create model $model drain $drain gate $gate \
            source $source bulk $bulk \
            w [spice_um [dict get $values w] $parameters] \
            l [spice_um [dict get $values l] $parameters] \
            ng [expr {int([dict get $values ng])}] \
            m [expr {int([dict get $values m])}]]
        dict set devices [lindex $words 0] $device
    }
    if {[dict size $devices] == 0} {
        error "no devices found for $cell in $path"
    }
    return $devices
}
