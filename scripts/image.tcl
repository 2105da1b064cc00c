#!/usr/bin/env tclsh
# Image rejection of one mismatch sample: path gain and timing on transistors, then the model

set here [file dirname [file normalize [info script]]]
source [file join $here lib decks.tcl]
source [file join $here lib paths.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this as a signoff command bench"
    }
    return $::env($name)
}

# stimulus of the path deck
# The levels stay inside 0.15 V differential and the slopes inside 0.06 V/ns, six times the
# steepest slope of a 0.2 V tone at 8.32 MHz, so the input stays within 0.34 V differential.
set path_slots 30
set path_seed 7

proc path_figures {root folder header netlist} {
    set deck [decks::read_file [file join $root benches image_paths.sp]]
    set sequence [paths::sequence $::path_slots 0.15 0.06e9 0.2 $::path_seed]
    set deck [decks::replace_line $deck {^\*\s+stimulus\s*$} [paths::stimulus $sequence] "stimulus"]
    set run [file join $folder paths]
    decks::run $run [decks::assemble [lindex [split $deck \n] 0] $header $netlist \
        [decks::bench_body $deck $root]]
    paths::measure [file join $run paths.txt]
}

proc main {} {
    set root [file dirname $::here]
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]

    set measured [path_figures $root $folder $header $netlist]
    dict for {number figures} $measured {
        puts [format "c1_fF_%d = %.4f" $number [expr {[dict get $figures c1] * 1e15}]]
        puts [format "t_sample_ps_%d = %.3f" $number [expr {[dict get $figures t_sample] * 1e12}]]
        puts [format "c2_fF_%d_0 = %.3f" $number [expr {[dict get $figures c2_0] * 1e15}]]
        puts [format "c2_fF_%d_1 = %.3f" $number [expr {[dict get $figures c2_1] * 1e15}]]
        puts [format "fit_residual_%d = %.3g" $number [dict get $figures residual]]
    }
}

if {[catch {main} message]} {
    puts stderr "image: $message"
    exit 1
}
