package require nersize

# saturation margin

test rules-nmos-below "an NMOS 99 mV into saturation fails" -body {
    set margin [::nersize::rules::margin sg13_hv_nmos 1.0 0.0 0.901]
    list [format %.3f $margin] [::nersize::rules::saturated $margin]
} -result {0.099 0}

test rules-nmos-above "an NMOS 101 mV into saturation passes" -body {
    set margin [::nersize::rules::margin sg13_hv_nmos 1.0 0.0 0.899]
    list [format %.3f $margin] [::nersize::rules::saturated $margin]
} -result {0.101 1}

test rules-pmos-below "a PMOS 99 mV into saturation fails, with its source above its drain" -body {
    set margin [::nersize::rules::margin sg13_hv_pmos 2.3 3.3 0.901]
    list [format %.3f $margin] [::nersize::rules::saturated $margin]
} -result {0.099 0}

test rules-pmos-above "a PMOS 101 mV into saturation passes, whatever the sign of its vdss" -body {
    lmap vdss {0.899 -0.899} {
        set margin [::nersize::rules::margin sg13_hv_pmos 2.3 3.3 $vdss]
        list [format %.3f $margin] [::nersize::rules::saturated $margin]
    }
} -result {{0.101 1} {0.101 1}}

test rules-pmos-sign "a PMOS read with the NMOS sign would fail" -body {
    set margin [::nersize::rules::margin sg13_hv_pmos 3.3 2.3 0.2]
    ::nersize::rules::saturated $margin
} -result 0

test rules-kind "a resistor has no saturation rule" -body {
    ::nersize::rules::margin rppd 1.0 0.0 0.1
} -returnCodes error -result {no saturation rule for a rppd}

# worst corner

test rules-worst-last "the least margin is picked when it comes last" -body {
    ::nersize::rules::worst {{tt 0.50} {ss 0.31} {fast_hot 0.12}}
} -result {fast_hot 0.12}

test rules-worst-first "the least margin is picked when it comes first" -body {
    ::nersize::rules::worst {{fast_hot 0.12} {ss 0.31} {tt 0.50}}
} -result {fast_hot 0.12}

test rules-worst-negative "a negative margin is less than a small positive one" -body {
    ::nersize::rules::worst {{tt 0.05} {ss -0.02}}
} -result {ss -0.02}

test rules-worst-tie "on a tie the first corner is kept" -body {
    list [::nersize::rules::worst {{tt 0.2} {ss 0.2}}] [::nersize::rules::worst {{ss 0.2} {tt 0.2}}]
} -result {{tt 0.2} {ss 0.2}}

test rules-worst-garbled "a margin that is not a number is an error" -body {
    ::nersize::rules::worst {{tt 0.2} {ss nan0}}
} -returnCodes error -result {'ss nan0' is not a corner and a margin}

test rules-worst-empty "no margins is an error" -body {
    ::nersize::rules::worst {}
} -returnCodes error -result {no margins to pick from}

# matched groups

proc pair {first second} {
    list [list xa.xm1 $first] [list xa.xm2 $second]
}

test rules-match-equal "an equal pair has no difference" -body {
    ::nersize::rules::differences [pair {w 10u l 2u ng 2 m 1} {w 10e-6 l 2u ng 2 m 1}]
} -result {}

foreach {key small large} {w 5u 10u l 2u 2.5u ng 2 4 m 1 2} {
    set base {w 10u l 2u ng 2 m 1}
    test rules-match-$key-larger-first "a pair that differs in $key fails with the larger member first" -body {
        ::nersize::rules::differences [pair [dict replace $base $key $large] [dict replace $base $key $small]]
    } -result [list [list $key [list xa.xm1 $large xa.xm2 $small]]]
    test rules-match-$key-larger-last "a pair that differs in $key fails with the larger member last" -body {
        ::nersize::rules::differences [pair [dict replace $base $key $small] [dict replace $base $key $large]]
    } -result [list [list $key [list xa.xm1 $small xa.xm2 $large]]]
}

test rules-match-third "a third member that differs is found" -body {
    ::nersize::rules::differences [list {xr1 {w 0.5u l 240u m 1}} {xr2 {w 0.5u l 240u m 1}} {xr3 {w 0.5u l 120u m 1}}]
} -result {{l {xr1 240u xr2 240u xr3 120u}}}

test rules-match-missing "a member without a size the others give differs" -body {
    ::nersize::rules::differences [pair {w 10u l 2u ng 2} {w 10u l 2u}]
} -result {{ng {xa.xm1 2 xa.xm2 missing}}}

test rules-match-garbled "a garbled size is an error" -body {
    ::nersize::rules::differences [pair {w 10u} {w 10q}]
} -returnCodes error -result {'10q' is not a number}

test rules-match-message "the message names the group, the size and each member" -body {
    ::nersize::rules::difference_text cmp_h_pair {w {xcmp_h.xm1 10u xcmp_h.xm2 5u}}
} -result {match cmp_h_pair: w differs (xcmp_h.xm1 10u, xcmp_h.xm2 5u)}

# verdict against the pending list

proc margin_entry {device least} {
    set pass [::nersize::rules::saturated $least]
    dict create device $device least $least worst_corner ss pass $pass state [expr {$pass ? "pass" : "fail"}] undecided {}
}

set verdict_result [dict create runs 4 undecided {} \
    electrical [list [margin_entry xa.xm1 0.05] [margin_entry xa.xm2 0.30] [margin_entry xa.xm3 0.02]] \
    geometric [list [dict create group pair messages {{match pair: w differs (xa.xm1 10u, xa.xm2 5u)}}] \
        [dict create group mirror messages {}]]]

test rules-verdict-failed "a failing device or group not on the pending list fails" -body {
    dict get [::nersize::check::verdict $verdict_result {}] failed
} -result {{xa.xm1: saturation margin 50 mV at ss, below 100 mV} {xa.xm3: saturation margin 20 mV at ss, below 100 mV} {match pair: w differs (xa.xm1 10u, xa.xm2 5u)}}

test rules-verdict-listed "a failing item on the pending list is listed, not failed" -body {
    set verdict [::nersize::check::verdict $verdict_result {xa.xm3 {20 mV at ss} pair {half width}}]
    list [llength [dict get $verdict failed]] [llength [dict get $verdict listed]] [dict get $verdict stale]
} -result {1 2 {}}

test rules-verdict-stale "a passing item on the pending list must be removed" -body {
    dict get [::nersize::check::verdict $verdict_result {xa.xm2 {was 80 mV} mirror {was unequal} aged {later}}] stale
} -result {{nersize:rules:xa.xm2 is listed in the pending list, but it passes} {nersize:rules:mirror is listed in the pending list, but it passes}}

test rules-verdict-undecided "a device left undecided is neither failed nor stale, and is named with its open corners" -body {
    set result $verdict_result
    dict set result electrical [list [dict create device xa.xm4 least 0.3 worst_corner tt pass 0 state undecided undecided {ff}]]
    dict set result undecided [list [dict create trip xa output trip corner ff reason "stopped: w1/xa-trip-ff.sp"]]
    set verdict [::nersize::check::verdict $result {xa.xm4 {was 80 mV}}]
    list [dict get $verdict failed] [dict get $verdict stale] [dict get $verdict open] [dict get $verdict undecided]
} -result {{{match pair: w differs (xa.xm1 10u, xa.xm2 5u)}} {} {{xa.xm4: undecided at ff}} {{stopped: w1/xa-trip-ff.sp}}}

test rules-pending-read "pending rows of the rules are read by item" -body {
    ::nersize::check::pending [file join $::root tests cases rules_pending]
} -result {xcmp_h.xm4 {saturation margin 45 mV at fast_hot} aged {the aged state waits for the aging model}}
