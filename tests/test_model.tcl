# Known-answer tests of the model bench's measurements

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
check::load_misses [file join $here misses.txt]
source [file join $root scripts lib model_params.tcl]
source [file join $root scripts lib model_bench.tcl]

set im3 [file join $root scripts im3.tcl]
set group_delay [file join $root scripts group_delay.tcl]
set cases [file join $here cases model]
set work [file join [pwd] build tests model]
file mkdir $work

set pi [expr {acos(-1)}]
set slot 35.05e-9
set sample_rate [expr {1.0 / $slot}]

# Slot waveform as the model's testbenches write it: two rows at each phie edge, the output
# of slot n held from its phi rise at 0.6 ns and sampled at the phie fall 3.1 ns before the
# slot ends. The input rows follow a continuous input.
proc write_slots {path count output_of input_of} {
    global slot
    set channel [open $path w]
    puts $channel "time v(phie) v(outp) v(outn) v(inp) v(inn) v(done)"
    set previous 0.0
    for {set n 0} {$n < $count} {incr n} {
        set value [{*}$output_of $n]
        set rise [expr {$n * $slot + 0.6e-9}]
        set fall [expr {$n * $slot + 31.95e-9}]
        foreach {time clock output} [list $rise 0.0 $previous $rise 1.2 $value \
                $fall 1.2 $value $fall 0.0 $value] {
            set input [{*}$input_of $time]
            puts $channel [format "%.9e %.1f %.12f %.12f %.12f %.12f 0" $time $clock \
                [expr {0.5 + $output / 2.0}] [expr {0.5 - $output / 2.0}] \
                [expr {0.55 + $input / 2.0}] [expr {0.55 - $input / 2.0}]]
        }
        set previous $value
    }
    close $channel
}

proc constant {value args} { return $value }

# two tones and their third-order products at the phie fall of slot n
proc two_tones {low high tone product_low product_high n} {
    global slot pi
    set time [expr {$n * $slot + 31.95e-9}]
    set value 0.0
    foreach frequency [list $low $high [expr {2 * $low - $high}] [expr {2 * $high - $low}]] \
            amplitude [list $tone $tone $product_low $product_high] \
            phase {0.3 1.1 -0.7 2.0} {
        set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
    }
    return $value
}

set low 10.6925e6
set high 10.7075e6
set tones_path [file join $work tones.txt]
set tones_swapped_path [file join $work tones_swapped.txt]
write_slots $tones_path 4400 [list two_tones $low $high 0.15 3e-4 1e-4] {constant 0.0}
write_slots $tones_swapped_path 4400 [list two_tones $low $high 0.15 1e-4 3e-4] {constant 0.0}

check::run im3_known_answer {
    set result [check::figures $im3 --data $tones_path --from 0 --to 1.6e-4 --f1 $low --f2 $high]
    check::near im3_pct [dict get $result im3_pct] 0.2 1e-4
    check::near im3_low_pct [dict get $result im3_low_pct] 0.2 1e-4
    check::near im3_high_pct [dict get $result im3_high_pct] [expr {100.0 / 1500.0}] 1e-4
    check::near im3_tone_v [dict get $result im3_tone_v] 0.15 1e-6
}

check::run im3_worse_side_either_order {
    set result [check::figures $im3 --data $tones_swapped_path --from 0 --to 1.6e-4 \
        --f1 $high --f2 $low]
    check::near im3_pct [dict get $result im3_pct] 0.2 1e-4
    check::near im3_low_pct [dict get $result im3_low_pct] [expr {100.0 / 1500.0}] 1e-4
    check::near im3_high_pct [dict get $result im3_high_pct] 0.2 1e-4
}

check::run im3_refuses_a_short_window {
    check::must_fail $im3 --data $tones_path --from 0 --to 1.0e-4 --f1 $low --f2 $high
}

check::run im3_refuses_equal_tones {
    check::must_fail $im3 --data $tones_path --from 0 --to 1.6e-4 --f1 $low --f2 $low
}

check::run im3_refuses_bad_files {
    check::must_fail $im3 --data [file join $cases garbled.txt] --from 0 --to 1 --f1 $low --f2 $high
    check::must_fail $im3 --data [file join $work missing.txt] --from 0 --to 1 --f1 $low --f2 $high
}

# One input sample at slot 40, held from 10 ns into that slot to 10 ns into the next
proc pulse {value time} {
    global slot
    if {$time >= 40 * $slot + 10e-9 && $time < 41 * $slot + 10e-9} {
        return $value
    }
    return 0.0
}

# The section's recursion y(n) = b x(n-1) - a y(n-4) on that input
proc resonator_samples {a count} {
    set b [expr {1.0 - $a}]
    set y {}
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$n == 41 ? 0.1 : 0.0}]
        set feedback [expr {$n >= 4 ? [lindex $y [expr {$n - 4}]] : 0.0}]
        lappend y [expr {$b * $x - $a * $feedback}]
    }
    return $y
}

proc sequence {values n} { lindex $values $n }

# group delay of H = b z^-1 / (1 + a z^-4) on the same grid, from its phase
proc resonator_delays {a centre span step} {
    global pi sample_rate
    set delays {}
    set previous ""
    for {set k 0} {$k <= round(2 * $span / $step)} {incr k} {
        set w [expr {2.0 * $pi * ($centre - $span + $k * $step) / $sample_rate}]
        set phase [expr {-$w - atan2(-$a * sin(4 * $w), 1.0 + $a * cos(4 * $w))}]
        if {$previous ne ""} {
            while {$phase - $previous > $pi} { set phase [expr {$phase - 2 * $pi}] }
            while {$phase - $previous < -$pi} { set phase [expr {$phase + 2 * $pi}] }
            lappend delays [expr {-($phase - $previous) / (2.0 * $pi * $step)}]
        }
        set previous $phase
    }
    return $delays
}

check::run group_delay_of_a_pure_delay {
    set delayed [lrepeat 2000 0.0]
    lset delayed 45 0.05
    write_slots $work/delay.txt 2000 [list sequence $delayed] {pulse 0.1}
    set result [check::figures $group_delay --data $work/delay.txt --from 0 --to 7e-5 \
        --centre 10.7e6 --span 100e3 --step 10e3]
    check::near gd_centre_us [dict get $result gd_centre_us] [expr {5.0 / $sample_rate * 1e6}] 1e-6
    check::near gd_variation_us [dict get $result gd_variation_us] 0.0 1e-6
}

check::run group_delay_of_one_section {
    write_slots $work/section.txt 2000 [list sequence [resonator_samples 0.8451 2000]] {pulse 0.1}
    set result [check::figures $group_delay --data $work/section.txt --from 0 --to 7e-5 \
        --centre 10.7e6 --span 100e3 --step 10e3]
    # the response starts one sample after the input, which the fitted delay includes
    set delays [resonator_delays 0.8451 10.7e6 100e3 10e3]
    set expected [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
    check::near gd_variation_us [dict get $result gd_variation_us] [expr {$expected * 1e6}] 1e-5
    check::near gd_centre_us [dict get $result gd_centre_us] \
        [expr {([lindex $delays 9] + [lindex $delays 10]) / 2.0 * 1e6}] 1e-5
    # a single section at Q 28 has about 0.83 us at the centre and loses about a fifth at 100 kHz
    check::near gd_centre_us [dict get $result gd_centre_us] 0.83 0.05
}

check::run group_delay_refuses_bad_input {
    write_slots $work/silent.txt 400 {constant 0.0} {constant 0.0}
    check::must_fail $group_delay --data $work/silent.txt --from 0 --to 1.4e-5 \
        --centre 10.7e6 --span 100e3 --step 10e3
    check::must_fail $group_delay --data [file join $cases no_inputs.txt] --from 0 --to 1 \
        --centre 10.7e6 --span 100e3 --step 10e3
    check::must_fail $group_delay --data [file join $cases garbled.txt] --from 0 --to 1 \
        --centre 10.7e6 --span 100e3 --step 10e3
    check::must_fail $group_delay --data $work/section.txt --from 0 --to 7e-5 \
        --centre 10.7e6 --span 100e3 --step 0
}

check::run q_error_either_side {
    check::near q_error_high [model_bench::q_error_pct 29.4 28.0] 5.0 1e-9
    check::near q_error_low [model_bench::q_error_pct 26.6 28.0] 5.0 1e-9
    check::near q_error_small [model_bench::q_error_pct 27.6 27.0] [expr {60.0 / 27.0}] 1e-9
}

check::run q_error_refuses_bad_values {
    foreach pair {{28 0} {28 -3} {abc 28} {28 Inf} {{} 28}} {
        if {![catch {model_bench::q_error_pct {*}$pair}]} {
            error "accepted $pair"
        }
    }
}

# C1 of 230.9 fF plus 6.32 fF units against 1811.7 fF of C2
proc linear_c1 {} {
    lmap code [lsearch -all [lrepeat 32 x] x] {expr {230.9e-15 + 6.32e-15 * $code}}
}

proc q_of {c1 c2} { expr {1.5 * acos(-1) / log(($c1 + $c2) / $c2)} }

check::run trim_figures_known_answer {
    set c1 [linear_c1]
    set c2 [lrepeat 6 1811.7e-15]
    set result [model_params::trim_figures $c1 $c2]
    set q7 [q_of [lindex $c1 7] 1811.7e-15]
    set q8 [q_of [lindex $c1 8] 1811.7e-15]
    set q9 [q_of [lindex $c1 9] 1811.7e-15]
    set q16 [q_of [lindex $c1 16] 1811.7e-15]
    check::near trim_lsb_pct [dict get $result trim_lsb_pct] [expr {50.0 * ($q7 - $q9) / $q8}] 1e-9
    check::near trim_lsb_pct_size [dict get $result trim_lsb_pct] 2.09 0.01
    check::near trim_range_down_pct [dict get $result trim_range_down_pct] \
        [expr {100.0 * (1.0 - [q_of [lindex $c1 31] 1811.7e-15] / $q16)}] 1e-9
    check::near trim_range_up_pct [dict get $result trim_range_up_pct] \
        [expr {100.0 * ([q_of [lindex $c1 0] 1811.7e-15] / $q16 - 1.0)}] 1e-9
    check::near q_code_16 [dict get $result q_code_16] 28.0 0.05
    check::near trim_falls [dict get $result trim_falls] 0 0
}

check::run trim_figures_use_the_mean_c2 {
    set result [model_params::trim_figures [linear_c1] \
        {1800e-15 1823.4e-15 1811.7e-15 1811.7e-15 1823.4e-15 1800e-15}]
    check::near q_code_16 [dict get $result q_code_16] [q_of [lindex [linear_c1] 16] 1811.7e-15] 1e-9
}

check::run trim_figures_count_codes_that_do_not_rise {
    set c1 [linear_c1]
    lset c1 8 [lindex $c1 7]
    check::near flat_step [dict get [model_params::trim_figures $c1 {1.8e-12}] trim_falls] 1 0
    set c1 [linear_c1]
    lset c1 16 [expr {[lindex $c1 15] - 1e-15}]
    lset c1 24 [expr {[lindex $c1 23] - 1e-15}]
    check::near two_falls [dict get [model_params::trim_figures $c1 {1.8e-12}] trim_falls] 2 0
}

check::run trim_figures_refuse_bad_lists {
    foreach arguments [list [list [lrange [linear_c1] 0 30] {1.8e-12}] \
            [list [lreplace [linear_c1] 3 3 abc] {1.8e-12}] \
            [list [linear_c1] {1.8e-12 -1e-12}] [list [linear_c1] {}]] {
        if {![catch {model_params::trim_figures {*}$arguments}]} {
            error "accepted [lindex $arguments 1]"
        }
    }
}

check::run trip_split_known_answer {
    set result [model_params::split_trip 0.34 [expr {0.507 + 1e-3 / 0.34}] \
        0.17 [expr {0.507 + 1e-3 / 0.17}]]
    check::near comp_ratio [dict get $result comp_ratio] 0.507 1e-12
    check::near comp_offset [dict get $result comp_offset] 1e-3 1e-12
    set result [model_params::split_trip 0.17 [expr {0.51 - 2e-3 / 0.17}] \
        0.34 [expr {0.51 - 2e-3 / 0.34}]]
    check::near comp_ratio_swapped [dict get $result comp_ratio] 0.51 1e-12
    check::near comp_offset_swapped [dict get $result comp_offset] -2e-3 1e-12
}

check::run trip_split_refuses_bad_levels {
    foreach arguments {{0.34 0.5 0.34 0.51} {0 0.5 0.17 0.51} {0.34 x 0.17 0.51}} {
        if {![catch {model_params::split_trip {*}$arguments}]} {
            error "accepted $arguments"
        }
    }
}

check::run ota_fit_known_answer {
    set outputs {}
    set inputs {}
    for {set k -20} {$k <= 20} {incr k} {
        set v [expr {$k * 0.02}]
        lappend outputs $v
        lappend inputs [expr {1e-6 - $v / 4000.0 - 2e-4 * $v ** 3 + 3e-5 * $v ** 2}]
    }
    set result [model_params::ota_fit $outputs $inputs 0.9 0.3]
    check::near ota_gain [dict get $result ota_gain] 4000 1e-6
    check::near ota_cubic [dict get $result ota_cubic] [expr {-2e-4 / 0.9}] 1e-12
}

check::run ota_fit_refuses_bad_transfers {
    set outputs {-0.2 -0.1 0 0.1 0.2}
    foreach arguments [list [list $outputs {1 2 3 4 5} 0.9 0.3] \
            [list $outputs {1 2 3 4} 0.9 0.3] \
            [list $outputs {5 4 3 2 x} 0.9 0.3] \
            [list $outputs {5 4 3 2 1} 1.5 0.3]] {
        if {![catch {model_params::ota_fit {*}$arguments}]} {
            error "accepted [lindex $arguments 1] at beta [lindex $arguments 2]"
        }
    }
}

check::finish
