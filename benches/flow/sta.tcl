# Timing and routing of the routed search logic, for openroad -exit
#   FLOW_RESULTS: the flow's results folder, FLOW_REPORT: report to write

set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

proc note {path text} {
    set channel [open $path a]
    puts $channel $text
    close $channel
}

# corners
define_corners slow fast
read_liberty -corner slow [file join $liberty sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [file join $liberty sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db [file join $results 6_final.odb]
read_spef -corner slow [file join $results 6_final.spef]
read_spef -corner fast [file join $results 6_final.spef]
read_sdc [file join $results 6_final.sdc]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

file delete -force $report

# worst path of each check at each corner
foreach corner {slow fast} {
    foreach delay {max min} {
        note $report "== timing $corner $delay"
        report_checks -path_delay $delay -corner $corner -digits 4 >> $report
    }
}

# signal nets without wires
set unrouted 0
set routed 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
    if {[$net getWire] eq "NULL"} {
        note $report "unrouted [$net getName]"
        incr unrouted
    } else {
        incr routed
    }
}
note $report "== routing"
note $report "routed nets $routed unrouted nets $unrouted"
