# Known-answer tests of the settling-time measurement

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
check::load_misses [file join $here misses.txt]

set settle [file join $root scripts settle.tcl]
set work [file join [pwd] build tests settle]
file mkdir $work

# Two nodes approaching their finals exponentially with different time constants
proc write_approach {path tau_a tau_b} {
    set channel [open $path w]
    puts $channel " time v(a) v(b)"
    for {set step 0} {$step <= 5000} {incr step} {
        set time [expr {$step * 1e-9}]
        set a [expr {0.3 * (1.0 - exp(-$time / $tau_a))}]
        set b [expr {0.55 + 0.4 * exp(-$time / $tau_b)}]
        puts $channel [format "%.6e %.9f %.9f" $time $a $b]
    }
    close $channel
}

# time at which a node of this size and time constant comes within 5 mV of its value at 5 us
proc expected {tau size} { expr {-$tau * log(0.005 / $size + exp(-5e-6 / $tau))} }

foreach {name tau_a tau_b} {slower_first 0.6e-6 0.2e-6 slower_second 0.2e-6 0.6e-6} {
    check::run $name {
        write_approach $work/$name.txt $tau_a $tau_b
        set result [check::figures $settle --data $work/$name.txt --from 0 --band 0.005 --hold 1e-6 \
            --nodes "v(a) v(b)"]
        set want [expr {max([expected $tau_a 0.3], [expected $tau_b 0.4]) * 1e6}]
        check::near settle_us [dict get $result settle_us] $want 0.003
    }
}

check::run counted_from_ramp_end {
    write_approach $work/ramp.txt 0.2e-6 0.2e-6
    set result [check::figures $settle --data $work/ramp.txt --from 0.5e-6 --band 0.005 --hold 1e-6 \
        --nodes "v(a) v(b)"]
    check::near settle_us [dict get $result settle_us] \
        [expr {[expected 0.2e-6 0.4] * 1e6 - 0.5}] 0.003
}

# The same approach with a 20 mV spike early in every 35 ns slot, and a clock that falls
# 3 ns before each slot ends
proc write_clocked {path tau} {
    set channel [open $path w]
    puts $channel " time v(a) v(phie)"
    for {set step 0} {$step <= 5000} {incr step} {
        set time [expr {$step * 1e-9}]
        set phase [expr {fmod($time, 35e-9)}]
        set spike [expr {$phase < 5e-9 ? 0.02 : 0.0}]
        set clock [expr {$phase < 32e-9 ? 1.2 : 0.0}]
        puts $channel [format "%.6e %.9f %.3f" $time \
            [expr {0.3 * (1.0 - exp(-$time / $tau)) + $spike}] $clock]
    }
    close $channel
}

check::run clocked_ignores_ripple {
    write_clocked $work/clocked.txt 0.4e-6
    set result [check::figures $settle --data $work/clocked.txt --from 0 --band 0.005 \
        --hold 1e-6 --nodes "v(a)" --clock "v(phie)"]
    # judged at the slot samples, 35 ns apart, so within one slot of the smooth answer
    check::near settle_us [dict get $result settle_us] [expr {[expected 0.4e-6 0.3] * 1e6}] 0.036
    check::must_fail $settle --data $work/clocked.txt --from 0 --band 0.005 --hold 1e-6 \
        --nodes "v(a)"
}

check::run still_moving_fails {
    write_approach $work/slow.txt 3e-6 0.2e-6
    check::must_fail $settle --data $work/slow.txt --from 0 --band 0.005 --hold 1e-6 --nodes "v(a) v(b)"
}
check::run missing_node_fails {
    check::must_fail $settle --data $work/ramp.txt --from 0 --band 0.005 --hold 1e-6 --nodes "v(a) v(c)"
}
check::run garbled_band_fails {
    check::must_fail $settle --data $work/ramp.txt --from 0 --band x --hold 1e-6 --nodes "v(a)"
}

check::finish
