#!/usr/bin/env tclsh
# Image rejection of one mismatch sample: path gain and timing on transistors, then the model

set here [file dirname [file normalize [info script]]]
source [file join $here lib decks.tcl]
source [file join $here lib paths.tcl]
source [file join $here lib model_params.tcl]
source [file join $here lib model_bench.tcl]

# stimulus of the path deck
# The levels stay inside 0.15 V differential and the slopes inside 0.06 V/ns, six times the
# steepest slope of a 0.2 V tone at 8.32 MHz, so the input stays within 0.34 V differential.
set path_slots 34
set path_seed 7

# model run: a 0.2 V tone, 2 us of onset, 4 us to settle (about five time constants at
# Q = 28) and a 4 us window, which resolves the image from the tone by ten cycles
set tone_hz 8.32e6
set tone_v 0.2
set onset_ns 2000
set window {6.0e-6 10.0e-6}
set stop_ns 10100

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
    set folder [decks::environment SIGNOFF_DIR]
    set header [decks::environment SIGNOFF_HEADER]
    set netlist [decks::environment SIGNOFF_NETLIST]

    # paths first, so their figures are in the log whatever the block decks do
    set measured [path_figures $root $folder $header $netlist]
    set c1_path1 [dict get $measured 1 c1]
    set gains {}
    set c2 {}
    set instants {}
    dict for {number figures} $measured {
        set gain [expr {[dict get $figures c1] / $c1_path1}]
        lappend gains $gain
        lappend c2 [dict get $figures c2_0] [dict get $figures c2_1]
        lappend instants [dict get $figures t_sample]
        puts [format "t_sample_ps_%d = %.3f" $number [expr {[dict get $figures t_sample] * 1e12}]]
        puts [format "c1_fF_%d = %.4f" $number [expr {[dict get $figures c1] * 1e15}]]
        puts [format "c1_gain_%d = %.6f" $number $gain]
        foreach bank {0 1} {
            puts [format "c2_fF_%d_%d = %.3f" $number $bank [expr {[dict get $figures c2_$bank] * 1e15}]]
        }
        puts [format "fit_residual_%d = %.3g" $number [dict get $figures residual]]
    }
    set earliest [tcl::mathfunc::min {*}$instants]
    set c2_mean [expr {[tcl::mathop::+ {*}$c2] / 6.0}]
    puts [format "c2_spread_pct = %.4f" \
        [expr {100.0 * ([tcl::mathfunc::max {*}$c2] - [tcl::mathfunc::min {*}$c2]) / $c2_mean}]]
    puts [format "t_skew_ps = %.3f" [expr {([tcl::mathfunc::max {*}$instants] - $earliest) * 1e12}]]

    # The model takes each sample t_sample after the phie fall and refuses a negative one, so
    # the file holds the instants less the earliest. A delay common to the three paths only
    # shifts the input in time. The search stays in reset, so the comparator deck is left out.
    set parameters [model_params::measure [file join $folder model] $header $netlist $root 0]
    dict set parameters c1_gain $gains
    dict set parameters c2 $c2
    dict set parameters t_sample [lmap instant $instants {expr {$instant - $earliest}}]
    set parameter_file [file join $folder image.params]
    model_params::write $parameter_file $parameters

    set wave [file join $folder image_wave.txt]
    set program [model_bench::build $root [file join $folder image_tb.vvp] image_tb \
        {rtl/cal_search.sv}]
    set printed [model_bench::run $program \
        [list +curlew_if_params=$parameter_file +wave=$wave +stop_ns=$::stop_ns \
            +tone_hz=$::tone_hz +tone_v=$::tone_v +onset_ns=$::onset_ns]]
    puts "code = [decks::code [decks::figures $printed]]"

    if {[catch {exec tclsh [file join $root scripts rejection.tcl] --data $wave \
            --from [lindex $::window 0] --to [lindex $::window 1] --frequency $::tone_hz 2>@1} result]} {
        error "rejection measurement: $result"
    }
    puts $result
}

if {[catch {main} message]} {
    puts stderr "image: $message"
    exit 1
}
