#!/usr/bin/env tclsh
# Figures of the routed search logic: violations, slack at both Liberty corners, latches
#   tclsh scripts/flow_check.tcl, as a signoff command bench after make flow

set here [file dirname [file normalize [info script]]]
source [file join $here lib flow_reports.tcl]

proc main {} {
    set root [file dirname $::here]
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set; run this as a signoff command bench"
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder
    set design [file join ihp-sg13g2 cal_search base]
    set results [file join $root build flow results $design]
    set reports [file join $root build flow reports $design]
    foreach name {6_final.odb 6_final.spef 6_final.sdc 1_2_yosys.v 6_final.v} {
        if {![file exists [file join $results $name]]} {
            error "missing [file join $results $name]; run make flow first"
        }
    }

    # OpenSTA and the route check on the final database
    set report [file join $folder flow_report.txt]
    set log [file join $folder openroad.log]
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_REPORT) $report
    if {[catch {exec openroad -exit -no_init [file join $root benches flow sta.tcl] >& $log}]} {
        error "openroad failed, see $log"
    }

    set drc [flow_reports::drc_violations [file join $reports 5_route_drc.rpt]]
    set unrouted [flow_reports::unrouted_nets $report]
    set timing [flow_reports::timing $report]

    set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_typ_1p20V_25C.lib]
    set latch_cells [flow_reports::latch_cells $liberty]
    set synthesised [flow_reports::cell_counts [file join $results 1_2_yosys.v]]
    set final [flow_reports::cell_counts [file join $results 6_final.v]]

    puts "drc_violations = $drc"
    puts "unrouted_nets = $unrouted"
    puts "violations = [expr {$drc + $unrouted}]"
    foreach corner {slow fast} {
        puts "setup_slack_${corner}_ns = [dict get $timing $corner max]"
        puts "hold_slack_${corner}_ns = [dict get $timing $corner min]"
        puts "slack_${corner}_ns = [flow_reports::worst_slack $timing $corner]"
    }
    puts "latches = [flow_reports::latches $synthesised $latch_cells]"
    puts "cells_synthesised = [tcl::mathop::+ {*}[dict values $synthesised]]"
    puts "cells_final = [tcl::mathop::+ {*}[dict values $final]]"
}

if {[catch {main} message]} {
    puts stderr "flow_check: $message"
    exit 1
}
