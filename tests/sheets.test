# Each generated sheet equals what its script in tools/sheets writes now.

foreach {script sheet} {bias bias timing timing logic logic top rc_oscillator} {
    test sheet-$sheet "$sheet.sch equals the output of tools/sheets/$script.py" -body {
        set out [file join [temporaryDirectory] $sheet.sch]
        exec python3 [file join $::root tools sheets $script.py] $out
        set channel [open $out]
        set written [read $channel]
        close $channel
        set channel [open [file join $::root blocks rc_oscillator schematic $sheet.sch]]
        set committed [read $channel]
        close $channel
        expr {$written eq $committed}
    } -cleanup {
        file delete $out
    } -result 1
}
