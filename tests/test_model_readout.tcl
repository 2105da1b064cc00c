# Known-answer tests of the readout terms that the model takes from the block ring-down

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
check::load_misses [file join $here misses.txt]
source [file join $root scripts lib model_params.tcl]

set cases [file join $here cases model_readout]
set work [file join [pwd] build tests model_readout]
file mkdir $work

set slot 35.05e-9
set rate [expr {1.0 / $slot}]

# Output samples of the model's readout with no input, after one kick of the given size:
#   v(m) = leak v(m-1) - (1 - leak) (1 - loss) closed_loop a v(m-4)
proc ringdown {leak loss ratio closed_loop kick count} {
    set product [expr {(1.0 - $leak) * (1.0 - $loss) * $closed_loop * $ratio}]
    set values [list 0.0 0.0 0.0 $kick]
    while {[llength $values] < $count + 3} {
        lappend values [expr {$leak * [lindex $values end] - $product * [lindex $values end-3]}]
    }
    lrange $values 3 end
}

proc radii {values} {
    global rate
    set result {}
    foreach mode [samples::ringdown_modes $values $rate] {
        lappend result [lindex $mode 2]
    }
    # lower mode first
    return [list [lindex $result 1] [lindex $result 0]]
}

# Slot waveform with the output of slot n held from 0.6 ns and sampled at the phie fall
proc write_wave {path values {offset 0.0}} {
    global slot
    set channel [open $path w]
    puts $channel "time v(phie) v(outp) v(outn)"
    set previous 0.0
    set n 0
    foreach value $values {
        set rise [expr {$n * $slot + 0.6e-9}]
        set fall [expr {$n * $slot + 31.95e-9}]
        foreach {time clock output} [list $rise 0.0 $previous $rise 1.2 $value \
                $fall 1.2 $value $fall 0.0 $value] {
            puts $channel [format "%.9e %.1f %.12f %.12f" $time $clock \
                [expr {0.5 + ($output + $offset) / 2.0}] [expr {0.5 - ($output + $offset) / 2.0}]]
        }
        set previous $value
        incr n
    }
    close $channel
}

check::run readout_terms_known_answer {
    foreach {leak loss} {0.0025 0.0037 0.005 -0.001 -0.002 0.01 0.0 0.0} {
        lassign [radii [ringdown $leak $loss 0.8451 0.9997 0.34 40]] centre lower
        set terms [model_params::readout_terms $centre $lower 0.8451 0.9997]
        check::near "leak for $leak" [dict get $terms settle_leak] $leak 1e-7
        check::near "loss for $loss" [dict get $terms readout_loss] $loss 1e-7
    }
}

# A leak moves the centre mode down and the lower mode up, so swapped radii read a leak of the
# other sign.
check::run readout_terms_mode_order {
    lassign [radii [ringdown 0.003 0.002 0.8451 0.9997 0.34 40]] centre lower
    set terms [model_params::readout_terms $lower $centre 0.8451 0.9997]
    check::near swapped_leak [dict get $terms settle_leak] -0.003 2e-5
}

check::run readout_terms_refuses_bad_values {
    foreach arguments {{1.0 0.95 0.845 0.9997} {0.95 0.96 0 0.9997} {0.95 0.96 0.845 1.2}
            {x 0.96 0.845 0.9997} {0.95 -0.96 0.845 0.9997}} {
        if {![catch {model_params::readout_terms {*}$arguments}]} {
            error "accepted $arguments"
        }
    }
}

check::run ringdown_window_known_answer {
    set values [ringdown 0.0025 0.0037 0.8451 0.9997 0.34 60]
    set path [file join $work ringdown.txt]
    write_wave $path $values 0.004
    set wave [samples::read_wrdata $path {time v(phie) v(outp) v(outn)}]

    # slots 10 to 26, read at their phie falls
    set from [expr {10 * $slot}]
    set to [expr {27 * $slot}]
    set window [model_params::ringdown_window $wave $from $to]
    lassign [radii [lrange $values 10 26]] centre lower
    check::near r_centre [dict get $window r_centre] $centre 1e-9
    check::near r_lower [dict get $window r_lower] $lower 1e-9
    set mean [expr {[tcl::mathop::+ {*}[lrange $values 10 26]] / 17.0}]
    set power 0.0
    foreach value [lrange $values 10 26] {
        set power [expr {$power + ($value - $mean) ** 2 / 17.0}]
    }
    check::near amplitude [dict get $window amplitude] [expr {sqrt(2.0 * $power)}] 1e-9
}

# a sine of 0.2 V at 3 fs/8 and one of 0.1 V at fs/8, barely decaying: about 0.224 V
check::run ringdown_window_amplitude {
    set values {}
    for {set m 0} {$m < 40} {incr m} {
        lappend values [expr {0.99999 ** $m * (0.2 * cos(0.75 * acos(-1) * $m + 0.3)
            + 0.1 * cos(0.25 * acos(-1) * $m + 1.0))}]
    }
    set path [file join $work sines.txt]
    write_wave $path $values
    set wave [samples::read_wrdata $path {time v(phie) v(outp) v(outn)}]
    set window [model_params::ringdown_window $wave [expr {4 * $slot}] [expr {36 * $slot}]]
    check::near amplitude [dict get $window amplitude] [expr {hypot(0.2, 0.1)}] 0.01
    check::near r_centre [dict get $window r_centre] 0.99999 1e-6
}

check::run ringdown_window_refuses_garbled_input {
    set wave [samples::read_wrdata [file join $cases ringdown.txt] {time v(phie) v(outp) v(outn)}]
    if {![catch {model_params::ringdown_window $wave 0 [expr {8 * $slot}]}]} {
        error "accepted a window of eight slots"
    }
    if {![catch {samples::read_wrdata [file join $cases garbled.txt] {time v(phie) v(outp) v(outn)}}]} {
        error "read a garbled wave file"
    }
    if {![catch {samples::read_wrdata [file join $cases no_outn.txt] {time v(phie) v(outp) v(outn)}}]} {
        error "read a wave file without v(outn)"
    }
}

proc window {leak loss kick} {
    set values [ringdown $leak $loss 0.8451 0.9997 $kick 17]
    lassign [radii $values] centre lower
    set mean [expr {[tcl::mathop::+ {*}$values] / 17.0}]
    set power 0.0
    foreach value $values {
        set power [expr {$power + ($value - $mean) ** 2 / 17.0}]
    }
    dict create r_centre $centre r_lower $lower amplitude [expr {sqrt(2.0 * $power)}]
}

check::run readout_fit_known_answer {
    set large [window 0.0024 0.006 0.34]
    set small [window 0.0026 0.004 0.06]
    set high [dict get $large amplitude]
    set low [dict get $small amplitude]
    set cubic [expr {-4.0 / 3.0 * 0.002 / ($high ** 2 - $low ** 2)}]
    set fit [model_params::readout_fit $large $small 0.8451 0.9997]
    check::near leak [dict get $fit settle_leak] 0.0026 1e-7
    check::near cubic [dict get $fit ota_cubic] $cubic 1e-5
    check::near loss [dict get $fit readout_loss] [expr {0.004 + 0.75 * $cubic * $low ** 2}] 1e-7
    check::near loss_large [dict get $fit loss_large] 0.006 1e-7
    if {$cubic >= 0.0} {
        error "a loss that rises with amplitude gave a cubic of $cubic"
    }

    # a loss that falls with amplitude gives a cubic of the other sign
    set large [window 0.0024 0.002 0.34]
    set high [dict get $large amplitude]
    set fit [model_params::readout_fit $large $small 0.8451 0.9997]
    check::near rising_cubic [dict get $fit ota_cubic] \
        [expr {4.0 / 3.0 * 0.002 / ($high ** 2 - $low ** 2)}] 1e-5
}

check::run readout_fit_refuses_swapped_windows {
    set large [window 0.0024 0.006 0.34]
    set small [window 0.0026 0.004 0.06]
    if {![catch {model_params::readout_fit $small $large 0.8451 0.9997}]} {
        error "accepted the small window as the large one"
    }
}

check::run mean_readout_known_answer {
    set c1 332e-15
    set c2 1811e-15
    set c_sum 340e-15
    lassign [model_params::mean_readout $c1 {1 1 1} [lrepeat 6 $c2] $c_sum 4000] ratio closed_loop
    set loop [expr {4000.0 * ($c1 + $c2) / ($c1 + $c2 + $c_sum)}]
    check::near ratio $ratio [expr {$c2 / ($c1 + $c2)}] 1e-12
    check::near closed_loop $closed_loop [expr {$loop / (1.0 + $loop)}] 1e-12

    # unequal banks: the geometric mean of the six ratios
    set banks [list $c2 [expr {1.02 * $c2}] $c2 $c2 [expr {0.98 * $c2}] $c2]
    lassign [model_params::mean_readout $c1 {1 1.01 0.99} $banks $c_sum 4000] ratio
    set product 1.0
    foreach path {0 1 2} gain {1 1.01 0.99} {
        foreach bank {0 1} {
            set c [lindex $banks [expr {2 * $path + $bank}]]
            set product [expr {$product * $c / ($c1 * $gain + $c)}]
        }
    }
    check::near unequal_ratio $ratio [expr {$product ** (1.0 / 6.0)}] 1e-12
}

# figures of the capacitor deck, as the trim and model benches read them
proc capacitor_figures {} {
    set figures [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set figures c1_code_$code [expr {(230.9 + 6.32 * $code) * 1e-15}]
    }
    dict set figures c1_path2_code_16 [expr {1.01 * 332.02e-15}]
    dict set figures c1_path3_code_16 [expr {0.98 * 332.02e-15}]
    foreach bank {1_0 1_1 2_0 2_1 3_0 3_1} value {1811 1812 1813 1814 1815 1816} {
        dict set figures c2_$bank [expr {$value * 1e-15}]
    }
    return $figures
}

check::run capacitors_known_answer {
    lassign [model_params::capacitors [capacitor_figures]] c1 gains c2
    check::near c1_code_16 [lindex $c1 16] 332.02e-15 1e-21
    check::near c1_code_31 [lindex $c1 31] [expr {(230.9 + 6.32 * 31) * 1e-15}] 1e-21
    check::near gain_path2 [lindex $gains 1] 1.01 1e-12
    check::near gain_path3 [lindex $gains 2] 0.98 1e-12
    check::near c2_path3_bank1 [lindex $c2 5] 1816e-15 1e-21
    check::near c2_path1_bank1 [lindex $c2 1] 1812e-15 1e-21
}

check::run capacitors_refuse_missing_or_garbled_figures {
    if {![catch {model_params::capacitors [dict remove [capacitor_figures] c2_3_1]}]} {
        error "accepted figures without c2_3_1"
    }
    if {![catch {model_params::capacitors [dict replace [capacitor_figures] c1_code_7 x]}]} {
        error "accepted a C1 of 'x'"
    }
}

check::run trim_bench_without_signoff_fails {
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    check::must_fail [file join $root scripts trim.tcl]
}

check::finish
