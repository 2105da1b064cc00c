# Known-answer tests of the image rejection and of the path fit on synthetic records

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $root scripts lib paths.tcl]
check::load_misses [file join $here misses.txt]

set rejection [file join $root scripts rejection.tcl]
set cases [file join $here cases image]
set work [file join [pwd] build tests image]
file mkdir $work

set pi [expr {acos(-1)}]
set slot 35.05e-9
set rate [expr {1.0 / $slot}]
set tone 8.32e6
set image [expr {2.0 * $rate / 3.0 - $tone}]
set other [expr {$rate / 3.0 - $tone}]

# Slot record with phie high from 0.5 ns to 3 ns before the slot ends. The output holds a
# wrong value until 10 ns into the slot, so a sample on the wrong edge reads the wrong value.
proc write_record {path count output_of input_of} {
    global slot
    set channel [open $path w]
    puts $channel " time v(phie) v(outp) v(outn) v(inp) v(inn)"
    for {set n 0} {$n < $count} {incr n} {
        set start [expr {$n * $slot}]
        set fall [expr {$start + $slot - 3.1e-9}]
        set true [{*}$output_of $fall]
        set input [{*}$input_of $fall]
        foreach {offset clock value} [list \
                0.0 0.0 0.3  0.5e-9 0.0 0.3  0.7e-9 1.2 0.3  10.0e-9 1.2 0.3 \
                10.001e-9 1.2 $true  [expr {$slot - 3.2e-9}] 1.2 $true \
                [expr {$slot - 3.0e-9}] 0.0 $true  [expr {$slot - 0.001e-9}] 0.0 $true] {
            puts $channel [format "%.6e %.6f %.9f %.9f %.9f %.9f" [expr {$start + $offset}] $clock \
                [expr {0.55 + $value / 2.0}] [expr {0.55 - $value / 2.0}] \
                [expr {0.55 + $input / 2.0}] [expr {0.55 - $input / 2.0}]]
        }
    }
    close $channel
}

proc sine {amplitude frequency phase time} {
    expr {$amplitude * cos(2.0 * acos(-1) * $frequency * $time + $phase)}
}

# section output: the tone at some gain, its image at 2 fs/3 - f and the one at fs/3 - f
proc output {tone_amplitude image_amplitude other_amplitude time} {
    global tone image other
    expr {[sine $tone_amplitude $tone 0.3 $time] + [sine $image_amplitude $image -1.2 $time]
        + [sine $other_amplitude $other 2.0 $time] + 0.004}
}

check::run rejection_known_image {
    write_record $work/image60.txt 200 {output 0.03 2e-4 1e-4} [list sine 0.2 $tone 0.0]
    set result [check::figures $rejection --data $work/image60.txt --from 0 --to 8e-6 \
        --frequency $tone]
    # 0.2 over 2e-4 is 60 dB
    check::near rejection_db [dict get $result rejection_db] 60.0 0.01
    check::near input_amplitude [dict get $result input_amplitude] 0.2 1e-6
    check::near image_mhz [dict get $result image_mhz] [expr {$image / 1e6}] 1e-4
    check::near tone_gain_db [dict get $result tone_gain_db] [expr {20.0 * log10(0.15)}] 0.01
}

check::run rejection_image_doubled {
    write_record $work/image54.txt 200 {output 0.03 4e-4 1e-4} [list sine 0.2 $tone 0.0]
    set result [check::figures $rejection --data $work/image54.txt --from 0 --to 8e-6 \
        --frequency $tone]
    check::near rejection_db [dict get $result rejection_db] [expr {60.0 - 20.0 * log10(2.0)}] 0.01
}

# The other image, at fs/3 - f, is larger here and must not be taken for the one at 2 fs/3 - f.
check::run rejection_other_image_apart {
    write_record $work/other.txt 200 {output 0.03 2e-4 2e-3} [list sine 0.4 $tone 0.0]
    set result [check::figures $rejection --data $work/other.txt --from 0 --to 8e-6 \
        --frequency $tone]
    check::near rejection_db [dict get $result rejection_db] [expr {20.0 * log10(0.4 / 2e-4)}] 0.01
}

check::run rejection_window_too_short {
    write_record $work/short.txt 40 {output 0.03 2e-4 1e-4} [list sine 0.2 $tone 0.0]
    check::must_fail $rejection --data $work/short.txt --from 0 --to 0.5e-6 --frequency $tone
}

check::run rejection_garbled {
    check::must_fail $rejection --data [file join $cases garbled.txt] --from 0 --to 8e-6 \
        --frequency $tone
}

check::run rejection_missing_input {
    check::must_fail $rejection --data [file join $cases no_inn.txt] --from 0 --to 8e-6 \
        --frequency $tone
}

check::run rejection_missing_file {
    check::must_fail $rejection --data $work/none.txt --from 0 --to 8e-6 --frequency $tone
}

# Path record: three-path clocks, the bank bit toggling every cycle, the input and output
# sources of benches/image_paths.sp and, in each readout slot, the charge
#   C1 (input at the sampling instant - output) - C2 (output + output four slots earlier) + offset
# delivered as a step in the middle of the slot.
proc write_paths {path sequence c1 delay c2 offset} {
    global slot
    set input [paths::input_points $sequence]
    set output [paths::output_points $sequence]
    set slots [llength [dict get $sequence level]]

    set level_of [lambda {points time} {
        foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
            if {$time >= $t0 && $time <= $t1} {
                return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            }
        }
        return [lindex $points end]
    }]

    # charge of each readout slot
    set charges {}
    set total 0.0
    for {set s 0} {$s < $slots} {incr s} {
        set read [expr {$s % 3}]
        set bank [expr {($s / 3) % 2}]
        if {$s < 4} {
            lappend charges $total
            continue
        }
        set fall [expr {$s * $slot - 3.1e-9}]
        set sampled [apply $level_of $input [expr {$fall + [lindex $delay $read]}]]
        set now [apply $level_of $output [expr {$s * $slot + 20e-9}]]
        set past [apply $level_of $output [expr {($s - 4) * $slot + 20e-9}]]
        set capacitor [lindex $c2 [expr {2 * $read + $bank}]]
        set total [expr {$total + [lindex $c1 $read] * ($sampled - $now)
            - $capacitor * ($now + $past) + [lindex $offset [expr {2 * $read + $bank}]]}]
        lappend charges $total
    }

    set times {}
    for {set s 0} {$s < $slots} {incr s} {
        set start [expr {$s * $slot}]
        foreach offset {0.0 0.5e-9 0.7e-9 16.0e-9 16.5e-9 31.85e-9 32.05e-9 34.35e-9 34.55e-9} {
            lappend times [expr {$start + $offset}]
        }
    }
    foreach {time value} [concat $input $output] { lappend times $time }
    set times [lsort -real -unique [lmap time $times {format %.6e $time}]]

    set channel [open $path w]
    puts $channel " time v(phi1) v(phi2) v(phi3) v(phie) v(bank) v(src_p) v(src_n) v(out_p) v(out_n) charge_p charge_n"
    foreach time $times {
        set s [expr {int($time / $slot)}]
        set within [expr {$time - $s * $slot}]
        set phase [expr {$within > 0.6e-9 && $within < 34.45e-9 ? 1.2 : 0.0}]
        set early [expr {$within > 0.6e-9 && $within < 31.95e-9 ? 1.2 : 0.0}]
        set phases {0.0 0.0 0.0}
        lset phases [expr {$s % 3}] $phase
        set bank [expr {(($s / 3) % 2) ? 1.2 : 0.0}]
        set charge [lindex $charges [expr {min($s, $slots - 1)}]]
        if {$within < 16.25e-9 && $s > 0} {
            set charge [lindex $charges [expr {$s - 1}]]
        }
        set vin [apply $level_of $input $time]
        set vout [apply $level_of $output $time]
        puts $channel [format "%s %s %s %s %s %s %.12f %.12f %.12f %.12f %.12e 0.0" $time \
            {*}$phases $early $bank [expr {0.55 + $vin / 2.0}] [expr {0.55 - $vin / 2.0}] \
            [expr {0.55 + $vout / 2.0}] [expr {0.55 - $vout / 2.0}] $charge]
    }
    close $channel
}

proc lambda {arguments body} { list $arguments $body }

set path_sequence [paths::sequence 34 0.15 0.06e9 0.2 7]
set known_c1 {331.0e-15 332.0e-15 330.5e-15}
set known_delay {-20e-12 5e-12 40e-12}
set known_c2 {1805e-15 1810e-15 1812e-15 1808e-15 1811e-15 1806e-15}
set known_offset {2e-15 -1e-15 0.5e-15 3e-15 -2e-15 1e-15}

check::run paths_known_answer {
    write_paths $work/paths.txt $path_sequence $known_c1 $known_delay $known_c2 $known_offset
    set result [paths::measure $work/paths.txt]
    foreach number {1 2 3} {
        set figures [dict get $result $number]
        set index [expr {$number - 1}]
        check::near "C1 of path $number" [dict get $figures c1] [lindex $known_c1 $index] 1e-19
        check::near "t_sample of path $number" [dict get $figures t_sample] \
            [lindex $known_delay $index] 0.05e-12
        check::near "C2 bank 0 of path $number" [dict get $figures c2_0] \
            [lindex $known_c2 [expr {2 * $index}]] 1e-19
        check::near "C2 bank 1 of path $number" [dict get $figures c2_1] \
            [lindex $known_c2 [expr {2 * $index + 1}]] 1e-19
        if {[dict get $figures residual] > 1e-6} {
            error "residual [dict get $figures residual] on an exact record"
        }
    }
}

# the same paths with the values in the other order, so a fixed assignment shows
check::run paths_reversed {
    write_paths $work/reversed.txt $path_sequence [lreverse $known_c1] [lreverse $known_delay] \
        [lreverse $known_c2] $known_offset
    set result [paths::measure $work/reversed.txt]
    check::near "C1 of path 1" [dict get $result 1 c1] [lindex $known_c1 2] 1e-19
    check::near "t_sample of path 1" [dict get $result 1 t_sample] [lindex $known_delay 2] 0.05e-12
    check::near "t_sample of path 3" [dict get $result 3 t_sample] [lindex $known_delay 0] 0.05e-12
    check::near "C2 of path 1, bank 0" [dict get $result 1 c2_0] [lindex $known_c2 5] 1e-19
}

check::run paths_garbled {
    if {![catch {paths::measure [file join $cases garbled_paths.txt]} message]} {
        error "a garbled record was measured"
    }
}

check::run paths_missing_vector {
    if {![catch {paths::measure [file join $cases paths_no_bank.txt]} message]} {
        error "a record without v(bank) was measured"
    }
}

check::finish
