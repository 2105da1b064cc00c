# Tests of the readers behind the flow bench

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $root scripts lib flow_reports.tcl]
check::load_misses [file join $here misses.txt]

set cases [file join $here cases flow]

proc must_error {body} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error, got '$message'"
    }
}

proc expect {what value want} {
    if {$value ne $want} {
        error "$what is '$value', expected '$want'"
    }
}

# DRC report
check::run drc_two_violations {
    expect violations [flow_reports::drc_violations [file join $cases drc_two.rpt]] 2
}
check::run drc_clean {
    expect violations [flow_reports::drc_violations [file join $cases drc_empty.rpt]] 0
}
check::run drc_garbled {
    must_error { flow_reports::drc_violations [file join $cases drc_garbled.rpt] }
}
check::run drc_truncated {
    must_error { flow_reports::drc_violations [file join $cases drc_truncated.rpt] }
}
check::run drc_missing {
    must_error { flow_reports::drc_violations [file join $cases nofile.rpt] }
}

# timing report, hold below setup at both corners
check::run timing_known {
    set timing [flow_reports::timing [file join $cases timing_known.txt]]
    check::near "slow setup" [dict get $timing slow max] 1.9068 1e-9
    check::near "slow hold" [dict get $timing slow min] 0.3528 1e-9
    check::near "fast setup" [dict get $timing fast max] 2.3909 1e-9
    check::near "fast hold" [dict get $timing fast min] 0.0898 1e-9
    check::near "slow worst" [flow_reports::worst_slack $timing slow] 0.3528 1e-9
    check::near "fast worst" [flow_reports::worst_slack $timing fast] 0.0898 1e-9
}

# setup below hold, and negative
check::run timing_negative_setup {
    set timing [flow_reports::timing [file join $cases timing_negative.txt]]
    check::near "fast worst" [flow_reports::worst_slack $timing fast] -0.3127 1e-9
    check::near "slow worst" [flow_reports::worst_slack $timing slow] 0.3528 1e-9
}

# two paths in a section, the worst first in one and last in the other
check::run timing_worst_of_paths {
    set timing [flow_reports::timing [file join $cases timing_groups.txt]]
    check::near "slow setup" [dict get $timing slow max] 0.7410 1e-9
    check::near "slow hold" [dict get $timing slow min] 0.3528 1e-9
}

check::run timing_sign_against_verdict {
    must_error { flow_reports::timing [file join $cases timing_sign.txt] }
}
check::run timing_garbled_slack {
    must_error { flow_reports::timing [file join $cases timing_garbled.txt] }
}
check::run timing_no_paths {
    must_error { flow_reports::timing [file join $cases timing_no_paths.txt] }
}
check::run timing_section_missing {
    set timing [flow_reports::timing [file join $cases timing_no_hold.txt]]
    must_error { flow_reports::worst_slack $timing fast }
}
check::run timing_missing {
    must_error { flow_reports::timing [file join $cases nofile.txt] }
}

# unrouted nets
check::run routing_clean {
    expect unrouted [flow_reports::unrouted_nets [file join $cases timing_known.txt]] 0
}
check::run routing_two_unrouted {
    expect unrouted [flow_reports::unrouted_nets [file join $cases routing_unrouted.txt]] 2
}
check::run routing_miscount {
    must_error { flow_reports::unrouted_nets [file join $cases routing_miscount.txt] }
}
check::run routing_no_summary {
    must_error { flow_reports::unrouted_nets [file join $cases drc_two.rpt] }
}

# latches
check::run latch_cells_of_liberty {
    expect cells [flow_reports::latch_cells [file join $cases cells_latch.lib]] {sg13g2_dlhq_1 sg13g2_lgcp_1}
}
check::run liberty_without_latch {
    must_error { flow_reports::latch_cells [file join $cases cells_no_latch.lib] }
}
check::run netlist_latches {
    set counts [flow_reports::cell_counts [file join $cases netlist_latch.v]]
    expect instances [tcl::mathop::+ {*}[dict values $counts]] 4
    expect latches [flow_reports::latches $counts {sg13g2_dlhq_1 sg13g2_lgcp_1}] 2
}
check::run netlist_garbled {
    must_error { flow_reports::cell_counts [file join $cases netlist_garbled.v] }
}
check::run netlist_missing {
    must_error { flow_reports::cell_counts [file join $cases nofile.v] }
}

check::finish
