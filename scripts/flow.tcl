#!/usr/bin/env tclsh
# Stock ORFS flow on the search logic, into build/flow

set root [file dirname [file dirname [file normalize [info script]]]]

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME does not name the ORFS flow folder"
    exit 1
}
set work [file join $root build flow]
file mkdir $work

# ORFS runs from its own folder, so every path it gets is absolute
set command [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish]

set start [clock milliseconds]
set status [catch {exec {*}$command >@stdout 2>@stderr}]
puts [format "flow: %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

set final [file join $work results ihp-sg13g2 cal_search base 6_final.odb]
if {$status || ![file exists $final]} {
    puts stderr "flow: ORFS failed, see [file join $work logs]"
    exit 1
}
puts "flow: wrote $final"
