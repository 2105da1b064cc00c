#!/usr/bin/env tclsh
# Output noise estimate of one Curlew-IF section, from the noise bench
package require Tcl 8.6
package require cmdline

namespace eval noise_estimate {
    variable boltzmann 1.380649e-23
    variable sample_rate 28.53e6
    variable bandwidth 200e3
    variable keys {temperature_c c1_fixed_f c1_unit_f c2_f ota_noise_vrms}

    # The search trims the loop to Q = 28, so the noise sees a = 0.8451 whatever the
    # capacitor ratio, because the OTA's finite gain makes up the difference.
    variable a 0.8451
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
    foreach key {c1_fixed_f c1_unit_f c2_f ota_noise_vrms} {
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

# Mean of |1 / (1 + a z^-4)|^2 over the band around 3 fs / 8, by Simpson's rule.
# Every term shares this recirculation, and its peak 1 / (1 - a)^2 alone would
# overstate the band by about 9%, since the band is half the resonance width.
proc noise_estimate::shaping {a} {
    variable sample_rate
    variable bandwidth
    set pi [expr {acos(-1.0)}]
    set centre [expr {3.0 * $sample_rate / 8.0}]
    set steps 200
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set f [expr {$centre + $bandwidth * ($i / double($steps) - 0.5)}]
        set angle [expr {8.0 * $pi * $f / $sample_rate}]
        set gain [expr {1.0 / (1.0 + 2.0 * $a * cos($angle) + $a * $a)}]
        if {$i == 0 || $i == $steps} {
            set weight 1
        } elseif {$i % 2} {
            set weight 4
        } else {
            set weight 2
        }
        set sum [expr {$sum + $weight * $gain}]
    }
    return [expr {$sum / (3.0 * $steps)}]
}

# Returns the rms of each term over the band around the centre, in volts.
# C1 is taken at the trim code that the search found at the corner.
proc noise_estimate::terms {values code} {
    variable boltzmann
    variable a
    variable bandwidth

    set kt [expr {$boltzmann * ([dict get $values temperature_c] + 273.15)}]
    set c1 [expr {[dict get $values c1_fixed_f] + $code * [dict get $values c1_unit_f]}]
    set c2 [dict get $values c2_f]
    set b [expr {1.0 - $a}]
    set shaping [shaping $a]

    # sample variances at the output, differential
    # kT/C1 enters as an input sample (gain b), kT/C2 as a captured sample (gain a).
    # OTA noise on an output sample is captured with it, so it enters with gain 1.
    # No separate term is kept for sampling the output: the next section's C1 counts
    # it as its own C1 term, and all else on an output sample is in the OTA term.
    set variances [dict create \
        c1 [expr {2.0 * $kt / $c1 * $b ** 2 * $shaping}] \
        c2 [expr {2.0 * $kt / $c2 * $a ** 2 * $shaping}] \
        ota [expr {[dict get $values ota_noise_vrms] ** 2 * $shaping}]]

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

# The trim code comes from --code, or from the --codes table at the corner
# named by --corner or SIGNOFF_CORNER.
proc noise_estimate::pick_code {options} {
    if {[dict get $options code] ne ""} {
        set code [dict get $options code]
    } elseif {[dict get $options codes] ne ""} {
        set corner [dict get $options corner]
        if {$corner eq "" && [info exists ::env(SIGNOFF_CORNER)]} {
            set corner $::env(SIGNOFF_CORNER)
        }
        if {$corner eq ""} {
            error "--codes needs --corner or SIGNOFF_CORNER"
        }
        set table [dict get $options codes]
        if {[llength $table] % 2 || ![dict exists $table $corner]} {
            error "no trim code for corner '$corner' in '$table'"
        }
        set code [dict get $table $corner]
    } else {
        error "give the trim code with --code or --codes"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code must be 0 to 31, not '$code'"
    }
    return $code
}

proc noise_estimate::main {arguments} {
    set usage "(--code N | --codes {CORNER N ...} ?--corner NAME?) ?noise.txt?"
    set options [cmdline::getoptions arguments {
        {code.arg   "" "trim code of C1"}
        {codes.arg  "" "trim code for each corner, as CORNER CODE pairs"}
        {corner.arg "" "corner to look up in --codes, SIGNOFF_CORNER if not given"}
    } $usage]
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) noise.txt]
    } else {
        error "usage: noise_estimate.tcl $usage, or set SIGNOFF_DIR"
    }

    set code [pick_code $options]
    set terms [terms [read_input $path] $code]
    puts "note: vn_uvrms is an estimate, from .noise of the readout phase and the kT/C terms,\
        each folded flat into 0 to fs/2, shaped by the resonator and taken over 200 kHz\
        around the centre, with C1 at trim code $code"
    foreach name {c1 c2 ota} {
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
