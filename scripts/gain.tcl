#!/usr/bin/env tclsh
# Centre gain on the samples at phie fall: steady output sine amplitude over input sine
# amplitude. The output may still be building up; its build-up at the section's own
# resonances is fitted and left out.
#   tclsh scripts/gain.tcl --data FILE --from SECONDS --to SECONDS --frequency HZ [--after VECTOR]
# With --after, the window opens two slots after VECTOR first rises, if that is later.

source [file join [file dirname [info script]] lib samples.tcl]
package require cmdline

proc main {argv} {
    set options {
        {data.arg      "" "wrdata file with v(phie), v(outp), v(outn), v(inp) and v(inn)"}
        {from.arg      "" "start of the window (s)"}
        {to.arg        "" "end of the window (s)"}
        {frequency.arg "" "tone frequency (Hz)"}
        {after.arg     "" "vector whose first rise opens the window"}
    }
    set usage "--data FILE --from SECONDS --to SECONDS --frequency HZ"
    array set option [cmdline::getoptions argv $options $usage]
    foreach name {data from to frequency} {
        if {$option($name) eq ""} { error "missing --$name" }
    }
    foreach name {from to frequency} {
        if {![string is double -strict $option($name)]} { error "--$name is not a number" }
    }

    set vectors {time v(phie) v(outp) v(outn) v(inp) v(inn)}
    if {$option(after) ne ""} { lappend vectors $option(after) }
    set wave [samples::read_wrdata $option(data) $vectors]
    set times [dict get $wave time]
    lassign [samples::slot_instants $wave $option(from) $option(to) $option(after)] instants rate
    if {[llength $instants] < 12} {
        error "only [llength $instants] samples in the window"
    }

    foreach side {out in} {
        set values($side) [samples::difference \
            [samples::values_at $times [dict get $wave v(${side}p)] $instants] \
            [samples::values_at $times [dict get $wave v(${side}n)] $instants]]
    }
    set fit(in) [samples::sine_fit $instants $values(in) $option(frequency)]
    set fit(out) [samples::resonant_sine_fit $instants $values(out) $option(frequency) $rate]
    set input [dict get $fit(in) amplitude]
    if {$input <= 0.0} {
        error "no input tone in the window"
    }
    set ratio [expr {[dict get $fit(out) amplitude] / $input}]

    puts [format "gain_db = %.4f" [expr {20.0 * log10($ratio)}]]
    puts [format "gain_samples = %d" [llength $instants]]
    puts [format "gain_settling_us = %.3f" [expr {[dict get $fit(out) tau] * 1e6}]]
}

if {[catch {main $argv} message]} {
    puts stderr "gain: $message"
    exit 1
}
