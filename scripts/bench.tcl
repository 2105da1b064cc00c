#!/usr/bin/env tclsh
# Run one bench of the section's configuration at one corner through signoff sim
#   tclsh scripts/bench.tcl BENCH CORNER

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/bench.tcl BENCH CORNER"
    exit 2
}
lassign $argv bench corner
cd [file dirname [file dirname [file normalize [info script]]]]

set start [clock milliseconds]
set status [catch {exec signoff sim signoff/curlew_if.toml $bench --corner $corner >@stdout 2>@stderr}]
puts [format "bench %s at %s took %.1f s" $bench $corner [expr {([clock milliseconds] - $start) / 1000.0}]]
exit $status
