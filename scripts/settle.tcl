#!/usr/bin/env tclsh
# Settling time after a supply ramp: the last time any listed node lies outside a band
# around its final value, counted from the end of the ramp. Each node must then stay inside
# its band for at least the hold time before the record ends. With --clock, the nodes are
# judged only at that vector's falling edges, the instants at which the section's samples
# are taken, so the switching ripple inside each slot does not count.
#   tclsh scripts/settle.tcl --data FILE --from S --band V --hold S --nodes "v(a) v(b)" [--clock v(phie)]

source [file join [file dirname [info script]] lib samples.tcl]
package require cmdline

proc main {argv} {
    set options {
        {data.arg  "" "wrdata file"}
        {from.arg  "" "end of the supply ramp (s)"}
        {band.arg  "" "half-width of the settled band (V)"}
        {hold.arg  "" "least time inside the band before the record ends (s)"}
        {nodes.arg "" "vectors that must settle"}
        {clock.arg "" "judge the nodes only at this vector's falling edges"}
    }
    array set option [cmdline::getoptions argv $options "--data FILE --from S --band V --hold S --nodes LIST"]
    foreach name {data from band hold nodes} {
        if {$option($name) eq ""} { error "missing --$name" }
    }
    foreach name {from band hold} {
        if {![string is double -strict $option($name)] || $option($name) < 0} {
            error "--$name is not a positive number"
        }
    }

    set vectors [list time {*}$option(nodes)]
    if {$option(clock) ne ""} { lappend vectors $option(clock) }
    set wave [samples::read_wrdata $option(data) $vectors]
    set times [dict get $wave time]
    if {$option(clock) ne ""} {
        set instants [samples::clock_falls $times [dict get $wave $option(clock)]]
        if {[llength $instants] < 2} {
            error "$option(clock) has no falling edges"
        }
        foreach node $option(nodes) {
            dict set wave $node [samples::values_at $times [dict get $wave $node] $instants]
        }
        set times $instants
    }
    if {[lindex $times end] <= $option(from)} {
        error "the waveform ends before the ramp does"
    }

    set settled $option(from)
    foreach node $option(nodes) {
        set values [dict get $wave $node]
        set final [lindex $values end]
        foreach time $times value $values {
            if {abs($value - $final) > $option(band) && $time > $settled} {
                set settled $time
            }
        }
        puts [format "final_%s = %.4f" [regsub -all {[^a-z0-9]+} [string tolower $node] _] $final]
    }
    if {[lindex $times end] - $settled < $option(hold)} {
        error "a node was still outside its band [format %.3g [expr {([lindex $times end] - $settled) * 1e6}]] us before the end"
    }
    puts [format "settle_us = %.4f" [expr {($settled - $option(from)) * 1e6}]]
}

if {[catch {main $argv} message]} {
    puts stderr "settle: $message"
    exit 1
}
