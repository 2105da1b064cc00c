#!/usr/bin/env tclsh
# Trim array figures from C1 by code on transistors at signoff's corner
#   tclsh scripts/trim.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here lib model_params.tcl]

proc main {} {
    set root [file dirname $::here]
    set folder [decks::environment SIGNOFF_DIR]
    set caps [model_params::run_deck [file join $folder blocks] \
        [decks::environment SIGNOFF_HEADER] [decks::environment SIGNOFF_NETLIST] $root resonator_caps]
    lassign [model_params::capacitors $caps] c1 gains c2
    puts [format "c1_code_16_ff = %.6g" [expr {[lindex $c1 16] * 1e15}]]
    dict for {name value} [model_params::trim_figures $c1 $c2] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch {main} message]} {
    puts stderr "trim: $message"
    exit 1
}
