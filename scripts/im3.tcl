#!/usr/bin/env tclsh
# Third-order intermodulation of two tones on the output samples at phie fall
#   tclsh scripts/im3.tcl --data FILE --from SECONDS --to SECONDS --f1 HZ --f2 HZ [--after VECTOR]
# Each product is taken against the tone next to it, 2 f1 - f2 against f1 and 2 f2 - f1
# against f2, and the worse of the two is im3_pct.

source [file join [file dirname [info script]] lib samples.tcl]
package require cmdline

proc main {argv} {
    set options {
        {data.arg  "" "wrdata file with v(phie), v(outp) and v(outn)"}
        {from.arg  "" "start of the window (s)"}
        {to.arg    "" "end of the window (s)"}
        {f1.arg    "" "first tone (Hz)"}
        {f2.arg    "" "second tone (Hz)"}
        {after.arg "" "vector whose first rise opens the window"}
    }
    set usage "--data FILE --from SECONDS --to SECONDS --f1 HZ --f2 HZ"
    array set option [cmdline::getoptions argv $options $usage]
    foreach name {data from to f1 f2} {
        if {$option($name) eq ""} { error "missing --$name" }
    }
    foreach name {from to f1 f2} {
        if {![string is double -strict $option($name)]} { error "--$name is not a number" }
    }
    set low [expr {min($option(f1), $option(f2))}]
    set high [expr {max($option(f1), $option(f2))}]
    if {$low <= 0.0 || $high - $low <= 0.0} {
        error "the tones must be positive and apart"
    }

    set vectors {time v(phie) v(outp) v(outn)}
    if {$option(after) ne ""} { lappend vectors $option(after) }
    set wave [samples::read_wrdata $option(data) $vectors]
    set times [dict get $wave time]
    lassign [samples::slot_instants $wave $option(from) $option(to) $option(after)] instants rate
    # The fit separates lines 1/T apart; keep twice that between neighbours.
    set length [expr {[lindex $instants end] - [lindex $instants 0]}]
    if {[llength $instants] < 16 || $length * ($high - $low) < 2.0} {
        error "the window of [format %.3g $length] s cannot separate tones [expr {$high - $low}] Hz apart"
    }
    set output [samples::difference \
        [samples::values_at $times [dict get $wave v(outp)] $instants] \
        [samples::values_at $times [dict get $wave v(outn)] $instants]]

    set frequencies [list $low $high [expr {2.0 * $low - $high}] [expr {2.0 * $high - $low}]]
    lassign [samples::tone_amplitudes $instants $output $frequencies] tone_low tone_high product_low product_high
    if {$tone_low <= 0.0 || $tone_high <= 0.0} {
        error "no output at the tones"
    }
    set im3_low [expr {100.0 * $product_low / $tone_low}]
    set im3_high [expr {100.0 * $product_high / $tone_high}]

    puts [format "im3_pct = %.6g" [expr {max($im3_low, $im3_high)}]]
    puts [format "im3_low_pct = %.6g" $im3_low]
    puts [format "im3_high_pct = %.6g" $im3_high]
    puts [format "im3_tone_v = %.6g" [expr {($tone_low + $tone_high) / 2.0}]]
    puts [format "im3_samples = %d" [llength $output]]
}

if {[catch {main $argv} message]} {
    puts stderr "im3: $message"
    exit 1
}
