#!/usr/bin/env tclsh
# Compile the search logic and its d_cosim wrapper into build/rtl/cal_search.vvp.

set root [file dirname [file dirname [file normalize [info script]]]]
# the wrapper goes first, so its timescale covers the core too
set sources [list \
    [file join $root benches common cal_search_cosim.sv] \
    [file join $root rtl cal_search.sv]]
set output [file join $root build rtl cal_search.vvp]

foreach source $sources {
    if {![file readable $source]} {
        puts stderr "build_rtl: missing source $source"
        exit 1
    }
}

file mkdir [file dirname $output]
file delete -force $output

# iverilog prints warnings on stderr, so judge by its exit status and the output file
if {[catch {exec iverilog -g2012 -Wall -s cal_search_cosim -o $output {*}$sources 2>@1} log]} {
    puts stderr $log
    puts stderr "build_rtl: iverilog failed"
    exit 1
}
if {$log ne ""} {
    puts $log
}
if {![file exists $output]} {
    puts stderr "build_rtl: no output written"
    exit 1
}
puts "build_rtl: wrote $output"
