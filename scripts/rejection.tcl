#!/usr/bin/env tclsh
# Image rejection on the output samples at phie fall: input amplitude at the tone over the
# output amplitude at its image 2 fs/3 - f
#   tclsh scripts/rejection.tcl --data FILE --from SECONDS --to SECONDS --frequency HZ

source [file join [file dirname [info script]] lib samples.tcl]
package require cmdline

proc main {argv} {
    set options {
        {data.arg      "" "wrdata file with v(phie), v(outp), v(outn), v(inp) and v(inn)"}
        {from.arg      "" "start of the window (s)"}
        {to.arg        "" "end of the window (s)"}
        {frequency.arg "" "input tone (Hz)"}
    }
    set usage "--data FILE --from SECONDS --to SECONDS --frequency HZ"
    array set option [cmdline::getoptions argv $options $usage]
    foreach name {data from to frequency} {
        if {$option($name) eq ""} { error "missing --$name" }
        if {$name ne "data" && ![string is double -strict $option($name)]} {
            error "--$name is not a number"
        }
    }

    set wave [samples::read_wrdata $option(data) {time v(phie) v(outp) v(outn) v(inp) v(inn)}]
    set times [dict get $wave time]
    lassign [samples::slot_instants $wave $option(from) $option(to) ""] instants rate
    set tone $option(frequency)
    set image [expr {2.0 * $rate / 3.0 - $tone}]
    set other [expr {abs($rate / 3.0 - $tone)}]

    # The window must tell the tone, its two images and the mean apart by a few cycles.
    set span [expr {[lindex $instants end] - [lindex $instants 0]}]
    set closest Inf
    set frequencies [list 0.0 $tone $image $other]
    foreach a $frequencies {
        foreach b $frequencies {
            if {$a < $b} { set closest [expr {min($closest, $b - $a)}] }
        }
    }
    if {[llength $instants] < 32 || $span * $closest < 3.0} {
        error "the window of [llength $instants] samples does not resolve the image from the tone"
    }

    set output [samples::difference \
        [samples::values_at $times [dict get $wave v(outp)] $instants] \
        [samples::values_at $times [dict get $wave v(outn)] $instants]]
    set input [samples::difference \
        [samples::values_at $times [dict get $wave v(inp)] $instants] \
        [samples::values_at $times [dict get $wave v(inn)] $instants]]
    lassign [samples::tone_amplitudes $instants $output [list $tone $image $other]] out_tone out_image
    set in_tone [lindex [samples::tone_amplitudes $instants $input [list $tone]] 0]
    if {!($in_tone > 0.0) || !($out_image > 0.0)} {
        error "no input tone or no image to compare (input $in_tone, image $out_image)"
    }

    puts [format "rejection_db = %.3f" [expr {20.0 * log10($in_tone / $out_image)}]]
    puts [format "input_amplitude = %.6g" $in_tone]
    puts [format "tone_gain_db = %.3f" [expr {20.0 * log10($out_tone / $in_tone)}]]
    puts [format "image_mhz = %.5f" [expr {$image / 1e6}]]
    puts [format "rejection_samples = %d" [llength $instants]]
}

if {[catch {main $argv} message]} {
    puts stderr "rejection: $message"
    exit 1
}
