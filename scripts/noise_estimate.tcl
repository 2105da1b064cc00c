#!/usr/bin/env tclsh
# Output noise estimate of one Curlew-IF section, from the noise bench
package require Tcl 8.6

namespace eval noise_estimate {
    variable boltzmann 1.380649e-23
    variable sample_rate 28.53e6
    variable a 0.8451
    variable bandwidth 200e3
    variable keys {temperature_c c1_f c2_f ota_noise_vrms}
}

# Reads "key value" lines; every key must be there exactly once with a
# finite number, and anything else in the file is an error.
proc noise_estimate::read_input {path} {
    variable keys
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "$path:$number: expected a key and a value"
        }
        lassign $line key value
        if {$key ni $keys} {
            error "$path:$number: unknown key $key"
        }
        if {[dict exists $values $key]} {
            error "$path:$number: $key given twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path:$number: $key is not a number: $value"
        }
        dict set values $key [expr {double($value)}]
    }

    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$path: $key is missing"
        }
    }
    foreach key {c1_f c2_f ota_noise_vrms} {
        if {[dict get $values $key] <= 0} {
            error "$path: $key must be positive"
        }
    }
    set celsius [dict get $values temperature_c]
    if {$celsius <= -273.15 || $celsius > 500} {
        error "$path: temperature_c out of range: $celsius"
    }
    return $values
}

# A sampled noise of this variance is white over 0 to fs/2; returns the
# part of it that falls in a band of the given width.
proc noise_estimate::band_power {variance band} {
    variable sample_rate
    return [expr {$variance * $band / ($sample_rate / 2.0)}]
}

# Returns the rms of each term over the band around the centre, in volts.
proc noise_estimate::terms {values} {
    variable boltzmann
    variable a
    variable bandwidth

    set kt [expr {$boltzmann * ([dict get $values temperature_c] + 273.15)}]
    set c1 [dict get $values c1_f]
    set c2 [dict get $values c2_f]
    set b [expr {1.0 - $a}]
    set feedback_gain [expr {$a / (1.0 - $a)}]
    set input_gain [expr {$b / (1.0 - $a)}]

    # sample variances at the output, differential
    set variances [dict create \
        c1 [expr {2.0 * $kt / $c1 * $input_gain ** 2}] \
        c2 [expr {2.0 * $kt / $c2 * $feedback_gain ** 2}] \
        ota [expr {[dict get $values ota_noise_vrms] ** 2 * $feedback_gain ** 2}] \
        output [expr {2.0 * $kt / $c2}]]

    set result [dict create]
    dict for {name variance} $variances {
        dict set result $name [expr {sqrt([band_power $variance $bandwidth])}]
    }
    return $result
}

proc noise_estimate::total {terms} {
    set sum 0.0
    dict for {name rms} $terms {
        set sum [expr {$sum + $rms ** 2}]
    }
    return [expr {sqrt($sum)}]
}

proc noise_estimate::main {arguments} {
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) noise.txt]
    } else {
        error "usage: noise_estimate.tcl ?noise.txt?, or set SIGNOFF_DIR"
    }

    set terms [terms [read_input $path]]
    puts "note: vn_uvrms is an estimate, from .noise of the readout phase and the kT/C terms,\
        each folded flat into 0 to fs/2, shaped by the resonator's centre gain and taken over 200 kHz"
    foreach name {c1 c2 ota output} {
        puts [format "vn_%s_uvrms = %.4g" $name [expr {[dict get $terms $name] * 1e6}]]
    }
    puts [format "vn_uvrms = %.4g" [expr {[total $terms] * 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise_estimate::main $::argv} message]} {
        puts stderr "noise_estimate: $message"
        exit 1
    }
}
