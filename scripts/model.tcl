#!/usr/bin/env tclsh
# The real-number model against the transistors at signoff's corner
#   tclsh scripts/model.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here lib model_params.tcl]
source [file join $here lib model_bench.tcl]

# ring-down as in the ringdown bench
set ringdown_code 16
set ringdown_window {0.75e-6 1.35e-6}
set ringdown_stop_ns 1400

# search and tone as in the gain bench
set tone_hz 10.7e6
set tone_v 0.1
set gain_stop_ns 4600

# two tones of 0.3 Vpp differential, 7.5 kHz either side of the centre, read once the
# search is done and the tones have settled, over twice the time that separates them
set im3_offset_hz 7.5e3
set im3_v 0.15
set im3_window {14e-6 150e-6}

# three sections in cascade, one input sample at 2 us, read until the response has died away
set cascade_window {1.9e-6 42e-6}
set group_delay_span_hz 100e3
set group_delay_step_hz 10e3

proc measurement {root script arguments} {
    if {[catch {exec tclsh [file join $root scripts $script] {*}$arguments 2>@1} output]} {
        error "$script: $output"
    }
    return [decks::figures $output]
}

proc show {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

proc main {} {
    set root [file dirname $::here]
    set folder [decks::environment SIGNOFF_DIR]
    set header [decks::environment SIGNOFF_HEADER]
    set netlist [decks::environment SIGNOFF_NETLIST]

    # model parameters from the block decks
    set parameters [model_params::measure [file join $folder blocks] $header $netlist $root 1 1]
    set params [file join $folder model_params.txt]
    model_params::write $params $parameters
    set c1 [dict get $parameters c1]
    show c1_code_16_ff [expr {[lindex $c1 16] * 1e15}]
    show c2_path1_bank0_ff [expr {[lindex [dict get $parameters c2] 0] * 1e15}]
    show c_sum_ff [expr {[dict get $parameters c_sum] * 1e15}]
    foreach key {vocm kick ota_gain settle_leak readout_loss ota_cubic comp_ratio} {
        show $key [dict get $parameters $key]
    }
    foreach key {q_large q_fs8_large amplitude_large leak_large loss_large
            q_small q_fs8_small amplitude_small loss_small ota_cubic_dc} {
        show readout_$key [dict get $model_params::readout_figures $key]
    }
    show ota_offset_mv [expr {[dict get $parameters ota_offset] * 1e3}]
    show comp_offset_mv [expr {[dict get $parameters comp_offset] * 1e3}]

    # transistor ring-down at code 16
    set deck [decks::read_file [file join $root benches ringdown.sp]]
    set transistor [file join $folder ringdown]
    decks::run $transistor [decks::assemble [lindex [split $deck \n] 0] $header $netlist \
        [decks::bench_body [decks::set_code $deck $::ringdown_code] $root]]
    set window [list --from [lindex $::ringdown_window 0] --to [lindex $::ringdown_window 1]]
    set measured [measurement $root ringdown.tcl \
        [list --data [file join $transistor wave.txt] {*}$window]]
    set q_transistor [decks::figure $measured q]
    show q_transistor $q_transistor
    show q_fs8_transistor [decks::figure $measured q_fs8]

    # model ring-down, the same burst and window
    set runs [file join $folder model]
    file mkdir $runs
    set program [model_bench::build $root [file join $runs ringdown.vvp] ringdown_tb]
    set wave [file join $runs ringdown.txt]
    model_bench::run $program [list +curlew_if_params=$params +wave=$wave \
        +code=$::ringdown_code +stop_ns=$::ringdown_stop_ns]
    set measured [measurement $root ringdown.tcl [list --data $wave {*}$window]]
    set q_model [decks::figure $measured q]
    show q_model $q_model
    show q_fs8_model [decks::figure $measured q_fs8]
    show f0_model_mhz [decks::figure $measured f0_mhz]
    show q_error_pct [model_bench::q_error_pct $q_model $q_transistor]

    # model search, then the centre tone
    set program [model_bench::build $root [file join $runs search.vvp] search_tb rtl/cal_search.sv]
    set wave [file join $runs gain.txt]
    set printed [decks::figures [model_bench::run $program [list +curlew_if_params=$params \
        +wave=$wave +stop_ns=$::gain_stop_ns +tone1_hz=$::tone_hz +tone1_v=$::tone_v]]]
    set code [decks::code $printed]
    show code $code %d
    set measured [measurement $root gain.tcl [list --data $wave --from 0 \
        --to [expr {$::gain_stop_ns * 1e-9}] --frequency $::tone_hz --after v(done)]]
    show gain_db [decks::figure $measured gain_db]

    # two tones after the search
    set wave [file join $runs im3.txt]
    set low [expr {$::tone_hz - $::im3_offset_hz}]
    set high [expr {$::tone_hz + $::im3_offset_hz}]
    set stop_ns [expr {[lindex $::im3_window 1] * 1e9}]
    set printed [decks::figures [model_bench::run $program [list +curlew_if_params=$params \
        +wave=$wave +stop_ns=$stop_ns +tone1_hz=$low +tone1_v=$::im3_v \
        +tone2_hz=$high +tone2_v=$::im3_v]]]
    if {[decks::code $printed] != $code} {
        error "the two-tone run's search found code [decks::code $printed], the tone run's $code"
    }
    set measured [measurement $root im3.tcl [list --data $wave \
        --from [lindex $::im3_window 0] --to [lindex $::im3_window 1] --f1 $low --f2 $high]]
    foreach name {im3_pct im3_low_pct im3_high_pct im3_tone_v} {
        show $name [decks::figure $measured $name]
    }

    # three sections in cascade at the code found
    set program [model_bench::build $root [file join $runs cascade.vvp] cascade_tb]
    set wave [file join $runs cascade.txt]
    set stop_ns [expr {[lindex $::cascade_window 1] * 1e9}]
    model_bench::run $program [list +curlew_if_params=$params +wave=$wave +code=$code \
        +stop_ns=$stop_ns]
    set measured [measurement $root group_delay.tcl [list --data $wave \
        --from [lindex $::cascade_window 0] --to [lindex $::cascade_window 1] \
        --centre $::tone_hz --span $::group_delay_span_hz --step $::group_delay_step_hz]]
    show gd_variation_us [decks::figure $measured gd_variation_us]
    show gd_centre_us [decks::figure $measured gd_centre_us]
}

if {[catch {main} message]} {
    puts stderr "model: $message"
    exit 1
}
