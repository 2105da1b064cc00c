# Tests of the model's parameter file: the writer, and the loader in Icarus

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $root scripts lib model_params.tcl]
source [file join $root scripts lib model_bench.tcl]
check::load_misses [file join $here misses.txt]

set work [file join $root build tests model_loader]
file mkdir $work
set full [file join $here cases model_loader ss_cold.txt]

proc read_parameters {path} {
    set channel [open $path r]
    set result [dict create]
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        dict set result [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
    return $result
}

proc without {parameters keys} {
    foreach key $keys {
        dict unset parameters $key
    }
    return $parameters
}

set parameters [read_parameters $full]
set no_comparator [file join $work no_comparator.txt]
model_params::write $no_comparator [without $parameters {comp_ratio comp_offset}]

proc must_error {body} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error, got '$message'"
    }
}

# writer
check::run writer_keeps_every_key {
    set path [file join $::work rewritten.txt]
    model_params::write $path $::parameters
    set back [read_parameters $path]
    if {[dict size $back] != 14} {
        error "rewritten file holds [dict size $back] keys, expected 14"
    }
    check::near comp_ratio [dict get $back comp_ratio] [dict get $::parameters comp_ratio] 1e-9
}
check::run writer_leaves_out_the_comparator_pair {
    set back [read_parameters $::no_comparator]
    if {[dict exists $back comp_ratio] || [dict exists $back comp_offset] || [dict size $back] != 12} {
        error "expected the 12 keys without comp_ratio and comp_offset, got [dict keys $back]"
    }
}
check::run writer_refuses_half_the_comparator_pair {
    must_error { model_params::write [file join $::work half.txt] [without $::parameters comp_offset] }
}
check::run writer_refuses_a_missing_key {
    must_error { model_params::write [file join $::work short.txt] [without $::parameters c_sum] }
    must_error { model_params::write [file join $::work short.txt] [without $::parameters readout_loss] }
}

# loader in Icarus
set ringdown [model_bench::build $root [file join $work ringdown.vvp] ringdown_tb]
set search [model_bench::build $root [file join $work search.vvp] search_tb rtl/cal_search.sv]

proc ring {parameters} {
    model_bench::run $::ringdown [list +curlew_if_params=$parameters \
        +wave=[file join $::work ring.txt] +code=16 +stop_ns=1400]
}
proc search {parameters} {
    model_bench::run $::search [list +curlew_if_params=$parameters \
        +wave=[file join $::work search.txt] +stop_ns=4600 +tone1_hz=10.7e6 +tone1_v=0.1]
}

check::run loader_runs_a_full_file {
    ring $::full
    set code [decks::code [decks::figures [search $::full]]]
    if {$code < 0 || $code > 31} { error "code $code" }
}
check::run loader_runs_without_the_comparator_when_nothing_decides {
    ring $::no_comparator
}
check::run loader_stops_a_decision_without_the_comparator {
    must_error { search $::no_comparator }
}
check::run ringdown_refuses_a_stop_inside_the_burst {
    must_error {
        model_bench::run $::ringdown [list +curlew_if_params=$::full \
            +wave=[file join $::work ring.txt] +code=16 +stop_ns=400]
    }
}
check::run loader_refuses_half_the_comparator_pair {
    set path [file join $::work half_pair.txt]
    set channel [open $path w]
    dict for {key values} [without $::parameters comp_offset] {
        puts $channel "$key $values"
    }
    close $channel
    must_error { ring $path }
}
proc write_parameters {path parameters} {
    set channel [open $path w]
    dict for {key values} $parameters {
        puts $channel "$key $values"
    }
    close $channel
}

# A made-up section may leave the loss per pass out. A loss of a half must read out visibly
# smaller than none, so the key is not ignored.
check::run loader_takes_readout_loss {
    set none [file join $::work no_loss.txt]
    write_parameters $none [without $::parameters readout_loss]
    ring $none
    set lossless [samples::read_wrdata [file join $::work ring.txt] {time v(outp) v(outn)}]
    set half [file join $::work half_loss.txt]
    write_parameters $half [dict replace $::parameters readout_loss 0.5]
    ring $half
    set lossy [samples::read_wrdata [file join $::work ring.txt] {time v(outp) v(outn)}]
    set peak_lossless 0.0
    set peak_lossy 0.0
    foreach p [dict get $lossless v(outp)] n [dict get $lossless v(outn)] {
        set peak_lossless [expr {max($peak_lossless, abs($p - $n))}]
    }
    foreach p [dict get $lossy v(outp)] n [dict get $lossy v(outn)] {
        set peak_lossy [expr {max($peak_lossy, abs($p - $n))}]
    }
    if {$peak_lossy > 0.6 * $peak_lossless} {
        error "peak $peak_lossy with a loss of a half against $peak_lossless with none"
    }
}
check::run loader_refuses_a_loss_of_one {
    set path [file join $::work full_loss.txt]
    write_parameters $path [dict replace $::parameters readout_loss 1.0]
    must_error { ring $path }
}
check::run loader_refuses_an_unknown_key {
    set path [file join $::work unknown.txt]
    set channel [open $path w]
    dict for {key values} $::parameters {
        puts $channel "$key $values"
    }
    puts $channel "ota_gain_hot 1000"
    close $channel
    must_error { ring $path }
}

check::finish
