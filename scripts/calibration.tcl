#!/usr/bin/env tclsh
# Power-up search of the model under one mismatch sample: the comparator, its divider and the
# OTA on transistors, then rtl/cal_search.sv around the model and a ring-down at the code found

set here [file dirname [file normalize [info script]]]
source [file join $here lib decks.tcl]
source [file join $here lib model_params.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this as a signoff command bench"
    }
    return $::env($name)
}

# Compile and run a model testbench; returns what it printed
proc icarus {root folder top sources plusargs} {
    set binary [file join $folder $top.vvp]
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -s $top -o $binary {*}$paths 2>@1} log]} {
        error "iverilog: $log"
    }
    if {[catch {exec vvp -n $binary {*}$plusargs 2>@1} log]} {
        error "vvp $top: $log"
    }
    if {[regexp -line {^(FATAL|ERROR|Error).*$} $log line]} {
        error "vvp $top: $line"
    }
    return $log
}

# the search ends about 3.85 us after reset is released at 0.1 us
set search_stop_ns 4200
# the ring-down window of benches/ringdown.sp, so the model reads Q as the transistors do
set ringdown_window {0.75e-6 1.35e-6}
set ringdown_stop_ns 1400

proc main {} {
    set root [file dirname $::here]
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]

    set parameters [model_params::measure [file join $folder model] $header $netlist $root]
    set parameter_file [file join $folder calibration.params]
    model_params::write $parameter_file $parameters
    set common {model/curlew_if.sv benches/model/clocks.sv benches/model/wave.sv}

    # search, with no input
    set printed [icarus $root $folder search_tb \
        [concat $common rtl/cal_search.sv benches/model/search_tb.sv] \
        [list +curlew_if_params=$parameter_file +wave=[file join $folder search_wave.txt] \
            +stop_ns=$::search_stop_ns +tone1_hz=10.7e6 +tone1_v=0]]
    set code [decks::code [decks::figures $printed]]

    # ring-down at the code found
    set wave [file join $folder ringdown_wave.txt]
    icarus $root $folder ringdown_tb [concat $common benches/model/ringdown_tb.sv] \
        [list +curlew_if_params=$parameter_file +wave=$wave +code=$code \
            +stop_ns=$::ringdown_stop_ns]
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
