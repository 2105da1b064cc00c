#!/usr/bin/env tclsh
# Writes the logic bench's model sections, section_*.txt, beside this script.
# Each section's C2 puts the crossing of a^4 and the divider ratio near a chosen code, so
# that the sections' untrimmed Q spans the trim range, and each has its own offsets. The OTA
# gain is high and the settling leak and cubic are zero, so that the ideal code of the bench
# stays exact.

set here [file dirname [file normalize [info script]]]

set ratio 0.507
set c1_fixed 230.9e-15
set c1_unit 6.26e-15

# name, target code, comparator offset (V), OTA offset (V)
set sections {
    a  1.5  0.0     0.0
    b  4.5  0.003  -0.004
    c  8.5 -0.003   0.005
    d 12.5  0.0015  0.002
    e 16.5 -0.002  -0.005
    f 20.5  0.003   0.003
    g 24.5 -0.0015 -0.002
    h 28.5  0.002   0.004
    i 30.5 -0.003   0.0
    j -3.0  0.001   0.001
    k 34.0 -0.001  -0.001
}

# small fixed mismatches of the paths and banks
set c1_gain {1.0 1.0012 0.9991}
set c2_spread {1.0 0.9993 1.0008 1.0002 0.9995 1.0004}

foreach {name target comp_offset ota_offset} $sections {
    set a [expr {$ratio ** 0.25}]
    set c2 [expr {($c1_fixed + $target * $c1_unit) * $a / (1.0 - $a)}]
    set c1 {}
    for {set code 0} {$code < 32} {incr code} {
        lappend c1 [format %.6e [expr {$c1_fixed + $code * $c1_unit}]]
    }
    set banks {}
    foreach spread $c2_spread {
        lappend banks [format %.6e [expr {$c2 * $spread}]]
    }
    set path [file join $here section_$name.txt]
    set channel [open $path w]
    puts $channel "# logic bench section $name, written by tests/cases/logic/generate.tcl"
    puts $channel "# a^4 crosses the divider ratio near code $target"
    puts $channel "vocm 0.55"
    puts $channel "c1 $c1"
    puts $channel "c1_gain $c1_gain"
    puts $channel "c2 $banks"
    puts $channel "t_sample 0 0 0"
    puts $channel "c_sum 0.4e-12"
    puts $channel "ota_gain 1e5"
    puts $channel "settle_leak 0"
    puts $channel "ota_offset $ota_offset"
    puts $channel "ota_cubic 0"
    puts $channel "kick 0.4"
    puts $channel "comp_ratio $ratio"
    puts $channel "comp_offset $comp_offset"
    close $channel
}
