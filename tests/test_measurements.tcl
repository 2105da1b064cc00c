# Known-answer tests of the ring-down and gain measurements on synthetic slot waveforms

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
check::load_misses [file join $here misses.txt]

set ringdown [file join $root scripts ringdown.tcl]
set gain [file join $root scripts gain.tcl]
set cases [file join $here cases measurements]
set work [file join [pwd] build tests measurements]
file mkdir $work

set pi [expr {acos(-1)}]
set slot 35.05e-9
set sample_rate [expr {1.0 / $slot}]

# A slot waveform: phie high from 0.5 ns to 3 ns before the slot ends. In each slot the
# output shows a wrong value for the first 10 ns and the true sample after that, so a
# measurement that samples on the wrong edge reads the wrong value.
proc write_slots {path count sample_of wrong_of input_of} {
    global slot
    set channel [open $path w]
    puts $channel " time v(phie) v(outp) v(outn) v(inp) v(inn)"
    for {set n 0} {$n < $count} {incr n} {
        set start [expr {$n * $slot}]
        set true [{*}$sample_of $n]
        set wrong [{*}$wrong_of $n]
        foreach {offset clock value} [list \
                0.0 0.0 $wrong  0.5e-9 0.0 $wrong  0.7e-9 1.2 $wrong \
                10.0e-9 1.2 $wrong  10.001e-9 1.2 $true \
                [expr {$slot - 3.2e-9}] 1.2 $true  [expr {$slot - 3.0e-9}] 0.0 $true \
                [expr {$slot - 0.001e-9}] 0.0 $true] {
            set time [expr {$start + $offset}]
            set input [{*}$input_of $time]
            puts $channel [format "%.6e %.6f %.9f %.9f %.9f %.9f" $time $clock \
                [expr {0.55 + $value / 2.0}] [expr {0.55 - $value / 2.0}] \
                [expr {0.55 + $input / 2.0}] [expr {0.55 - $input / 2.0}]]
        }
    }
    close $channel
}

# Two resonances, at 3fs/8 and fs/8, each decaying by its own a over four samples
proc two_modes {centre_a lower_a offset n} {
    global pi
    set centre [expr {0.3 * pow($centre_a, $n / 4.0) * cos(3.0 * $pi / 4.0 * $n + 0.4)}]
    set lower [expr {0.1 * pow($lower_a, $n / 4.0) * cos($pi / 4.0 * $n - 1.1)}]
    expr {$centre + $lower + $offset}
}

proc constant {value args} { return $value }
proc negated {sequence n} { expr {-[{*}$sequence $n]} }

proc q_centre {a} { expr {1.5 * acos(-1) / -log($a)} }
proc q_lower {a} { expr {0.5 * acos(-1) / -log($a)} }

check::run ringdown_known_q {
    write_slots $work/modes.txt 80 {two_modes 0.8451 0.80 0.0} {constant 0.0} {constant 0.0}
    set result [check::figures $ringdown --data $work/modes.txt --from 0 --to 3e-6]
    check::near q [dict get $result q] [q_centre 0.8451] 0.01
    check::near q_fs8 [dict get $result q_fs8] [q_lower 0.80] 0.01
    check::near f0_mhz [dict get $result f0_mhz] [expr {3.0 / 8.0 * $sample_rate / 1e6}] 1e-4
}

check::run ringdown_modes_swapped {
    write_slots $work/swapped.txt 80 {two_modes 0.80 0.8451 0.0} {constant 0.0} {constant 0.0}
    set result [check::figures $ringdown --data $work/swapped.txt --from 0 --to 3e-6]
    check::near q [dict get $result q] [q_centre 0.80] 0.01
    check::near q_fs8 [dict get $result q_fs8] [q_lower 0.8451] 0.01
}

check::run ringdown_offset_and_wrong_edge {
    write_slots $work/offset.txt 80 {two_modes 0.8451 0.80 0.02} {negated {two_modes 0.9 0.9 0.0}} \
        {constant 0.0}
    set result [check::figures $ringdown --data $work/offset.txt --from 0 --to 3e-6]
    check::near q [dict get $result q] [q_centre 0.8451] 0.01
}

check::run ringdown_window {
    write_slots $work/late.txt 120 {two_modes 0.8451 0.80 0.0} {constant 0.0} {constant 0.0}
    set result [check::figures $ringdown --data $work/late.txt --from 1e-6 --to 4e-6]
    check::near ringdown_samples [dict get $result ringdown_samples] 86 0
}

proc tone {amplitude frequency phase time} {
    global pi
    expr {$amplitude * sin(2.0 * $pi * $frequency * $time + $phase)}
}

# Output samples of a tone scaled by a known gain, taken at the phie fall of each slot
proc held_tone {gain frequency n} {
    global slot
    tone [expr {$gain * 0.1}] $frequency 0.7 [expr {($n + 1) * $slot - 3.0e-9}]
}

foreach {name factor} {gain_below_unity 0.8 gain_above_unity 1.25} {
    check::run $name {
        write_slots $work/$name.txt 120 [list held_tone $factor 10.7e6] {constant -0.3} \
            {tone 0.1 10.7e6 0.0}
        set result [check::figures $gain --data $work/$name.txt --from 1e-6 --to 4e-6 \
            --frequency 10.7e6]
        check::near gain_db [dict get $result gain_db] [expr {20.0 * log10($factor)}] 0.005
    }
}

# A tone switched on at 0.3 us through a resonance of 0.83 us time constant, fitted
# before it has settled
proc building_tone {gain frequency n} {
    global slot
    set time [expr {($n + 1) * $slot - 3.0e-9}]
    if {$time < 0.3e-6} { return 0.0 }
    expr {(1.0 - exp(-($time - 0.3e-6) / 0.83e-6)) * [tone [expr {$gain * 0.1}] $frequency 0.7 $time]}
}

check::run gain_before_settling {
    write_slots $work/building.txt 90 [list building_tone 0.8 10.7e6] {constant -0.3} \
        {tone 0.1 10.7e6 0.0}
    set result [check::figures $gain --data $work/building.txt --from 0.8e-6 --to 3.1e-6 \
        --frequency 10.7e6]
    check::near gain_db [dict get $result gain_db] [expr {20.0 * log10(0.8)}] 0.02
    check::near gain_settling_us [dict get $result gain_settling_us] 0.83 0.02
}

# The section's own recursion y(m) = -a y(m-4) + b x(m-1), ringing from an earlier state,
# with the tone switched on at 0.3 us. Its steady gain at any frequency is
# b / |1 + a exp(-j4wT)|, and both resonances build up.
proc recursion_samples {a b frequency count} {
    global slot pi
    set y {0.05 -0.12 0.08 0.10}
    for {set m 4} {$m < $count} {incr m} {
        set previous [expr {($m) * $slot - 3.0e-9}]
        set x [expr {$previous < 0.3e-6 ? 0.0 : [tone 0.1 $frequency 0.7 $previous]}]
        lappend y [expr {-$a * [lindex $y [expr {$m - 4}]] + $b * $x}]
    }
    return $y
}

proc recursion_gain_db {a b frequency} {
    global slot pi
    set angle [expr {-4.0 * 2.0 * $pi * $frequency * $slot}]
    expr {20.0 * log10($b / hypot(1.0 + $a * cos($angle), $a * sin($angle)))}
}

proc listed {values n} { lindex $values $n }
proc switched_tone {amplitude frequency phase time} {
    expr {$time < 0.3e-6 ? 0.0 : [tone $amplitude $frequency $phase $time]}
}

foreach {name frequency b_share} {
    gain_recursion_centre 10.6988e6 0.8
    gain_recursion_below_centre 10.62e6 1.0
    gain_recursion_above_centre 10.80e6 1.25
} {
    check::run $name {
        set a 0.8451
        set b [expr {$b_share * (1.0 - $a)}]
        set samples [recursion_samples $a $b $frequency 60]
        write_slots $work/$name.txt 60 [list listed $samples] {constant -0.3} \
            [list switched_tone 0.1 $frequency 0.7]
        set result [check::figures $gain --data $work/$name.txt --from 0.37e-6 --to 1.42e-6 \
            --frequency $frequency]
        check::near gain_db [dict get $result gain_db] [recursion_gain_db $a $b $frequency] 0.02
        check::near gain_settling_us [dict get $result gain_settling_us] \
            [expr {-4.0 * $slot / log($a) * 1e6}] 0.01
    }
}

# A marker that rises at 1.5 us opens the window; before it the output rings with another a
proc marked_modes {n} {
    global slot
    if {($n + 1) * $slot < 1.5e-6} {
        return [two_modes 0.70 0.70 0.0 $n]
    }
    two_modes 0.8451 0.80 0.0 $n
}

check::run ringdown_after_marker {
    write_slots $work/marked.txt 110 marked_modes {constant 0.0} {constant 0.0}
    # a done column that rises at 1.5 us
    set channel [open $work/marked.txt r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $work/marked.txt w]
    puts $channel "[lindex $lines 0] v(done)"
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        puts $channel "$line [expr {$time < 1.5e-6 ? 0.0 : 1.2}]"
    }
    close $channel
    set result [check::figures $ringdown --data $work/marked.txt --from 0 --to 3.8e-6 --after v(done)]
    check::near q [dict get $result q] [q_centre 0.8451] 0.01
    set plain [check::figures $ringdown --data $work/marked.txt --from 0 --to 3.8e-6]
    if {abs([dict get $plain q] - [q_centre 0.8451]) < 0.5} {
        error "without the marker the window should have included the other ring"
    }
}

check::run gain_after_marker {
    set channel [open $work/gain_below_unity.txt r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $work/gain_marked.txt w]
    puts $channel "[lindex $lines 0] v(done)"
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        # before the marker the output is muted
        if {$time < 2.0e-6} { lset line 2 0.55; lset line 3 0.55 }
        puts $channel "$line [expr {$time < 2.0e-6 ? 0.0 : 1.2}]"
    }
    close $channel
    set result [check::figures $gain --data $work/gain_marked.txt --from 0.2e-6 --to 4e-6 \
        --frequency 10.7e6 --after v(done)]
    check::near gain_db [dict get $result gain_db] [expr {20.0 * log10(0.8)}] 0.005
}

check::run ringdown_missing_marker {
    check::must_fail $ringdown --data $work/modes.txt --from 0 --to 3e-6 --after v(done)
}

check::run ringdown_missing_file {
    check::must_fail $ringdown --data $work/nothing.txt --from 0 --to 1e-6
}
check::run ringdown_missing_option {
    check::must_fail $ringdown --data $work/modes.txt --from 0
}
check::run ringdown_garbled_line {
    check::must_fail $ringdown --data $cases/garbled.txt --from 0 --to 1e-6
}
check::run ringdown_missing_vector {
    check::must_fail $ringdown --data $cases/no_outn.txt --from 0 --to 1e-6
}
check::run gain_missing_input_vector {
    check::must_fail $gain --data $work/modes.txt --from 0 --to 1e-6 --frequency abc
}
check::run gain_garbled_line {
    check::must_fail $gain --data $cases/garbled.txt --from 0 --to 1e-6 --frequency 10.7e6
}

check::finish
