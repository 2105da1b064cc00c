#!/usr/bin/env tclsh
# Group delay from an input and the output samples at phie fall
#   tclsh scripts/group_delay.tcl --data FILE --from SECONDS --to SECONDS --centre HZ --span HZ --step HZ
# The response is the ratio of the output samples' transform to the input samples', both
# taken from the first sample of the window, so the input may be any short excitation whose
# response has died away by the end. The delay is the phase slope between grid points from
# centre - span to centre + span, and gd_variation_us is its largest less its smallest.

source [file join [file dirname [info script]] lib samples.tcl]
package require cmdline

# Transform of samples at the given instants, at one frequency, as {re im}
proc transform {instants values frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set re 0.0
    set im 0.0
    foreach time $instants value $values {
        set re [expr {$re + $value * cos($omega * $time)}]
        set im [expr {$im - $value * sin($omega * $time)}]
    }
    list $re $im
}

proc main {argv} {
    set options {
        {data.arg   "" "wrdata file with v(phie), v(outp), v(outn), v(inp) and v(inn)"}
        {from.arg   "" "start of the window (s)"}
        {to.arg     "" "end of the window (s)"}
        {centre.arg "" "centre frequency (Hz)"}
        {span.arg   "" "half width of the band (Hz)"}
        {step.arg   "" "grid step (Hz)"}
    }
    set usage "--data FILE --from SECONDS --to SECONDS --centre HZ --span HZ --step HZ"
    array set option [cmdline::getoptions argv $options $usage]
    foreach name {data from to centre span step} {
        if {$option($name) eq ""} { error "missing --$name" }
        if {$name ne "data" && ![string is double -strict $option($name)]} {
            error "--$name is not a number"
        }
    }
    if {$option(span) <= 0.0 || $option(step) <= 0.0 || $option(step) > $option(span)} {
        error "--span and --step must be positive, the step no larger than the span"
    }

    set wave [samples::read_wrdata $option(data) {time v(phie) v(outp) v(outn) v(inp) v(inn)}]
    set times [dict get $wave time]
    lassign [samples::slot_instants $wave $option(from) $option(to) ""] instants rate
    if {[llength $instants] < 16} {
        error "only [llength $instants] samples in the window"
    }
    foreach side {in out} {
        set values [samples::difference \
            [samples::values_at $times [dict get $wave v(${side}p)] $instants] \
            [samples::values_at $times [dict get $wave v(${side}n)] $instants]]
        set first [lindex $values 0]
        set relative($side) [lmap value $values {expr {$value - $first}}]
    }

    set pi [expr {acos(-1)}]
    set count [expr {int(round(2.0 * $option(span) / $option(step)))}]
    set phases {}
    set previous ""
    for {set k 0} {$k <= $count} {incr k} {
        set frequency [expr {$option(centre) - $option(span) + $k * $option(step)}]
        set input [transform $instants $relative(in) $frequency]
        if {hypot([lindex $input 0], [lindex $input 1]) <= 0.0} {
            error "the input has no content at [format %.6g $frequency] Hz"
        }
        lassign [samples::cdiv [transform $instants $relative(out) $frequency] $input] re im
        set phase [expr {atan2($im, $re)}]
        if {$previous ne ""} {
            while {$phase - $previous > $pi} { set phase [expr {$phase - 2.0 * $pi}] }
            while {$phase - $previous < -$pi} { set phase [expr {$phase + 2.0 * $pi}] }
        }
        lappend phases $phase
        set previous $phase
    }

    set delays {}
    for {set k 0} {$k < $count} {incr k} {
        lappend delays [expr {-([lindex $phases [expr {$k + 1}]] - [lindex $phases $k]) \
            / (2.0 * $pi * $option(step))}]
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set centre_delay [lindex $delays $middle]
    } else {
        set centre_delay [expr {([lindex $delays [expr {$middle - 1}]] + [lindex $delays $middle]) / 2.0}]
    }

    puts [format "gd_variation_us = %.6g" \
        [expr {([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]) * 1e6}]]
    puts [format "gd_centre_us = %.6g" [expr {$centre_delay * 1e6}]]
    puts [format "gd_samples = %d" [llength $instants]]
}

if {[catch {main $argv} message]} {
    puts stderr "group_delay: $message"
    exit 1
}
