#!/usr/bin/env tclsh
# Runs outside CI: the crossings of the specification's ranges, and the whole section's
# search under mismatch. Output goes to build/review/NAME.txt.
#   tclsh scripts/sweep.tcl crossings|mismatch

cd [file dirname [file dirname [file normalize [info script]]]]

set sweeps {
    crossings {
        config review/crossings.toml
        benches {dmloop cmloop comparator switch_ron powerup ringdown}
        options {--corner slow_cold_bcs,slow_hot_bcs,fast_hot_low,fast_hot_low_wcs,fast_cold_wcs -j 4}
    }
    mismatch {
        config review/mismatch.toml
        benches {search}
        options {--corner tt --samples 8 -j 8}
    }
}

if {[llength $argv] != 1 || ![dict exists $sweeps [lindex $argv 0]]} {
    puts stderr "usage: tclsh scripts/sweep.tcl [join [dict keys $sweeps] |]"
    exit 2
}
set name [lindex $argv 0]
set sweep [dict get $sweeps $name]

file mkdir build/review
set command [list signoff sim [dict get $sweep config] {*}[dict get $sweep benches] \
    {*}[dict get $sweep options] --out build/review/$name]
set start [clock milliseconds]
set failed [catch {exec {*}$command 2>@1} output]
set channel [open build/review/$name.txt w]
puts $channel $output
close $channel
puts $output
puts [format "%s took %.1f min" $name [expr {([clock milliseconds] - $start) / 60000.0}]]
exit $failed
