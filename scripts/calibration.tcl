#!/usr/bin/env tclsh
# Power-up search of the model under one mismatch sample: the comparator, its divider and the
# OTA on transistors, then rtl/cal_search.sv around the model and a ring-down at the code found

set here [file dirname [file normalize [info script]]]
source [file join $here lib decks.tcl]
source [file join $here lib model_params.tcl]
source [file join $here lib model_bench.tcl]

# the search ends about 3.85 us after reset is released at 0.1 us
set search_stop_ns 4200
# the ring-down window of benches/ringdown.sp, so the model reads Q as the transistors do
set ringdown_window {0.75e-6 1.35e-6}
set ringdown_stop_ns 1400

proc main {} {
    set root [file dirname $::here]
    set folder [decks::environment SIGNOFF_DIR]
    set header [decks::environment SIGNOFF_HEADER]
    set netlist [decks::environment SIGNOFF_NETLIST]

    set parameters [model_params::measure [file join $folder model] $header $netlist $root]
    set parameter_file [file join $folder calibration.params]
    model_params::write $parameter_file $parameters
    # search, with no input
    set search [model_bench::build $root [file join $folder search_tb.vvp] search_tb \
        {rtl/cal_search.sv}]
    set printed [model_bench::run $search \
        [list +curlew_if_params=$parameter_file +wave=[file join $folder search_wave.txt] \
            +stop_ns=$::search_stop_ns +tone1_hz=10.7e6 +tone1_v=0]]
    set code [decks::code [decks::figures $printed]]

    # ring-down at the code found
    set wave [file join $folder ringdown_wave.txt]
    set ringdown [model_bench::build $root [file join $folder ringdown_tb.vvp] ringdown_tb]
    model_bench::run $ringdown [list +curlew_if_params=$parameter_file +wave=$wave \
        +code=$code +stop_ns=$::ringdown_stop_ns]
    if {[catch {exec tclsh [file join $root scripts ringdown.tcl] --data $wave \
            --from [lindex $::ringdown_window 0] --to [lindex $::ringdown_window 1] 2>@1} result]} {
        error "ring-down measurement: $result"
    }
    set ringdown [decks::figures $result]

    puts "code = $code"
    puts [format "q_trimmed = %.4f" [decks::figure $ringdown q]]
    puts [format "q_fs8_trimmed = %.4f" [decks::figure $ringdown q_fs8]]
    puts [format "comp_ratio = %.5f" [dict get $parameters comp_ratio]]
    puts [format "comp_offset_mv = %.4f" [expr {1e3 * [dict get $parameters comp_offset]}]]
    puts [format "ota_offset_mv = %.4f" [expr {1e3 * [dict get $parameters ota_offset]}]]
    puts [format "kick_v = %.4f" [dict get $parameters kick]]
}

if {[catch {main} message]} {
    puts stderr "calibration: $message"
    exit 1
}
