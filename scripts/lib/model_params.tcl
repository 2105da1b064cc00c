# Parameters of the real-number model from block simulations at signoff's corner

package require Tcl 8.6

set model_params_here [file dirname [file normalize [info script]]]
source [file join $model_params_here decks.tcl]
source [file join $model_params_here samples.tcl]
unset model_params_here

namespace eval model_params {
    # keys in the order the file is written, with their value counts
    variable keys {
        vocm 1 c1 32 c1_gain 3 c2 6 t_sample 3 c_sum 1 ota_gain 1 settle_leak 1
        readout_loss 1 ota_offset 1 ota_cubic 1 kick 1 comp_ratio 1 comp_offset 1
    }
    variable decks {resonator_caps ota_transfer readout_ringdown comparator_split bias_levels}
    # ring-down windows of the readout deck after its kick at 0.21 us: from the first kicked
    # readout near 0.34 V, and from 1.0 us near 0.09 V, 17 slots each
    variable large_window {0.37e-6 0.97e-6}
    variable small_window {1.0e-6 1.6e-6}
    variable ringdown_code 16
    variable readout_figures {}
    # the cubic is fitted up to the peak output of the two-tone test, 0.3 V differential
    variable cubic_range 0.3
}

proc model_params::number {figures name} {
    set value [decks::figure $figures $name]
    if {![string is double -strict $value]} {
        error "figure $name is '$value', not a number"
    }
    return $value
}

# Run one block deck of benches/model in its own folder and return its figures
proc model_params::run_deck {folder header netlist root name} {
    set path [file join $root benches model $name.sp]
    set text [decks::read_file $path]
    set log [decks::run [file join $folder $name] [decks::assemble \
        [lindex [split $text \n] 0] $header $netlist [decks::bench_body $text $root]]]
    return [decks::figures $log]
}

# Divider ratio and offset from the trip ratios r = D + offset / V1 at two V1 levels
proc model_params::split_trip {v1_high trip_high v1_low trip_low} {
    foreach value [list $v1_high $trip_high $v1_low $trip_low] {
        if {![string is double -strict $value]} {
            error "trip split: '$value' is not a number"
        }
    }
    if {$v1_high <= 0.0 || $v1_low <= 0.0 || $v1_high == $v1_low} {
        error "trip split needs two different positive V1 levels, got $v1_high and $v1_low"
    }
    set offset [expr {($trip_high - $trip_low) / (1.0 / $v1_high - 1.0 / $v1_low)}]
    set ratio [expr {$trip_high - $offset / $v1_high}]
    return [dict create comp_ratio $ratio comp_offset $offset]
}

# Gain at the origin, input offset and cubic of the closed loop from the OTA's DC transfer:
# pairs of differential output and the input that holds it. Around a readout with feedback
# factor beta, Vout = y + g(Vout) / beta, so an input g = g1 V + g3 V^3 gives a closed-loop
# cubic of g3 / beta.
proc model_params::ota_fit {outputs inputs beta range} {
    if {[llength $outputs] != [llength $inputs] || [llength $outputs] < 5} {
        error "OTA transfer: [llength $outputs] outputs against [llength $inputs] inputs"
    }
    if {![string is double -strict $beta] || $beta <= 0.0 || $beta > 1.0} {
        error "OTA transfer: feedback factor '$beta' is not within 0 to 1"
    }
    set rows {}
    set observations {}
    foreach output $outputs input $inputs {
        if {![string is double -strict $output] || ![string is double -strict $input]} {
            error "OTA transfer: '$output $input' is not a pair of numbers"
        }
        if {abs($output) <= $range * 1.0001} {
            lappend rows [list 1.0 $output [expr {$output ** 2}] [expr {$output ** 3}]]
            lappend observations $input
        }
    }
    if {[llength $rows] < 5} {
        error "OTA transfer: only [llength $rows] points within $range V"
    }
    lassign [samples::least_squares $rows $observations] g0 g1 g2 g3
    if {$g1 >= 0.0} {
        error "OTA transfer: the output does not fall as the input rises (slope $g1)"
    }
    return [dict create ota_gain [expr {-1.0 / $g1}] ota_cubic [expr {$g3 / $beta}]]
}

# Loss per pass and one-slot leak of the readout from the pole radii of a ring-down, per slot,
# of its centre mode (near 3 fs/8) and its lower mode (near fs/8). With no input the model
# reads out
#   v(m) = leak v(m-1) - (1 - leak) (1 - loss) closed_loop a v(m-4)
# so its poles solve z^4 - leak z^3 + A = 0. A leak moves the two modes apart, by about
# leak / (2 sqrt 2) in radius, and A sets their mean radius. A few rounds on the exact roots
# match both radii. ratio is a = C2 / (C1 + C2) and closed_loop the OTA's finite-gain factor.
proc model_params::readout_terms {r_centre r_lower ratio closed_loop} {
    foreach value [list $r_centre $r_lower $ratio $closed_loop] {
        if {![string is double -strict $value] || $value <= 0.0 || $value >= 1.0} {
            error "readout terms: '$value' is not within 0 and 1"
        }
    }
    set leak [expr {2.0 * sqrt(2.0) * ($r_lower - $r_centre)}]
    set product [expr {(($r_centre + $r_lower) / 2.0) ** 4}]
    for {set round 0} {$round < 20} {incr round} {
        set centre 0.0
        set lower 0.0
        foreach pole [samples::monic_roots [list [expr {-$leak}] 0.0 0.0 $product]] {
            lassign $pole re im
            if {$im <= 0.0} { continue }
            if {$re < 0.0} {
                set centre [expr {hypot($re, $im)}]
            } else {
                set lower [expr {hypot($re, $im)}]
            }
        }
        if {$centre == 0.0 || $lower == 0.0} {
            error "readout terms: no pair of modes for leak $leak"
        }
        set leak [expr {$leak + 2.0 * sqrt(2.0) * (($r_lower - $r_centre) - ($lower - $centre))}]
        set product [expr {$product * (($r_centre + $r_lower) / ($centre + $lower)) ** 4}]
    }
    set loss [expr {1.0 - $product / ((1.0 - $leak) * $ratio * $closed_loop)}]
    return [dict create settle_leak $leak readout_loss $loss]
}

# Pole radii and amplitude of a ring-down window of a slot waveform: the radii per slot of
# the centre and lower modes, and the peak of a sine with the samples' RMS about their mean
proc model_params::ringdown_window {wave from to} {
    set times [dict get $wave time]
    lassign [samples::slot_instants $wave $from $to ""] instants rate
    set output [samples::difference \
        [samples::values_at $times [dict get $wave v(outp)] $instants] \
        [samples::values_at $times [dict get $wave v(outn)] $instants]]
    set centre ""
    set lower ""
    foreach mode [samples::ringdown_modes $output $rate] {
        lassign $mode frequency q radius
        if {$frequency > $rate / 4.0} {
            set centre $radius
        } else {
            set lower $radius
        }
    }
    if {$centre eq "" || $lower eq ""} {
        error "ring-down from $from to $to s does not show both modes"
    }
    set mean [expr {[tcl::mathop::+ {*}$output] / [llength $output]}]
    set power 0.0
    foreach value $output {
        set power [expr {$power + ($value - $mean) ** 2 / [llength $output]}]
    }
    return [dict create r_centre $centre r_lower $lower amplitude [expr {sqrt(2.0 * $power)}]]
}

# Readout terms from the two windows of the block ring-down. The small window gives the
# leak, and the loss per pass at zero amplitude. The rise in loss from the small window to the
# large one is read as a cubic c on the readout value, which for a sine of amplitude V costs
# -3/4 c V^2 of its gain. Both modes ring together here, so the cubic may read up to 1.5 times
# too large, which errs towards more distortion in the model.
proc model_params::readout_fit {large small ratio closed_loop} {
    set terms {}
    foreach window [list $large $small] {
        lappend terms [readout_terms [dict get $window r_centre] [dict get $window r_lower] \
            $ratio $closed_loop]
    }
    lassign $terms large_terms small_terms
    set high [dict get $large amplitude]
    set low [dict get $small amplitude]
    if {$high <= 1.5 * $low} {
        error "readout fit: amplitudes $high and $low V are too close for a cubic"
    }
    set cubic [expr {-4.0 / 3.0 * ([dict get $large_terms readout_loss] - [dict get $small_terms readout_loss])
        / ($high ** 2 - $low ** 2)}]
    return [dict create \
        settle_leak [dict get $small_terms settle_leak] \
        readout_loss [expr {[dict get $small_terms readout_loss] + 0.75 * $cubic * $low ** 2}] \
        ota_cubic $cubic \
        leak_large [dict get $large_terms settle_leak] \
        loss_large [dict get $large_terms readout_loss] \
        loss_small [dict get $small_terms readout_loss]]
}

# Geometric means over the six path and bank pairs at one code of the capacitor ratio
# a = C2 / (C1 + C2) and of the OTA's finite-gain factor, as the ring-down sees them
proc model_params::mean_readout {c1 gains c2 c_sum ota_gain} {
    set ratio 0.0
    set closed_loop 0.0
    foreach path {0 1 2} {
        set c1_path [expr {$c1 * [lindex $gains $path]}]
        foreach bank {0 1} {
            set c2_bank [lindex $c2 [expr {2 * $path + $bank}]]
            set total [expr {$c1_path + $c2_bank}]
            set loop [expr {$ota_gain * $total / ($total + $c_sum)}]
            set ratio [expr {$ratio + log($c2_bank / $total) / 6.0}]
            set closed_loop [expr {$closed_loop + log($loop / (1.0 + $loop)) / 6.0}]
        }
    }
    return [list [expr {exp($ratio)}] [expr {exp($closed_loop)}]]
}

# Trim figures from C1 by code against the banks' mean C2: the Q step of one LSB at code 8
# (the mean of the steps either side) as a share of Q there, how far Q reaches below and
# above its value at code 16, and the codes at which C1 fails to rise
proc model_params::trim_figures {c1 c2} {
    if {[llength $c1] != 32} {
        error "trim figures need 32 C1 values, got [llength $c1]"
    }
    set c2_mean 0.0
    foreach value $c2 {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "trim figures: C2 '$value' is not a positive number"
        }
        set c2_mean [expr {$c2_mean + $value / [llength $c2]}]
    }
    set q {}
    foreach value $c1 {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "trim figures: C1 '$value' is not a positive number"
        }
        lappend q [expr {1.5 * acos(-1) / -log($c2_mean / ($value + $c2_mean))}]
    }
    set falls 0
    for {set code 1} {$code < 32} {incr code} {
        if {[lindex $c1 $code] <= [lindex $c1 [expr {$code - 1}]]} {
            incr falls
        }
    }
    set q8 [lindex $q 8]
    set step [expr {abs([lindex $q 7] - [lindex $q 9]) / 2.0}]
    set q16 [lindex $q 16]
    return [dict create \
        trim_lsb_pct [expr {100.0 * $step / $q8}] \
        trim_range_down_pct [expr {100.0 * (1.0 - [lindex $q 31] / $q16)}] \
        trim_range_up_pct [expr {100.0 * ([lindex $q 0] / $q16 - 1.0)}] \
        trim_falls $falls \
        q_code_16 $q16]
}

# C1 of path 1 by code, each path's C1 over that of path 1 at code 16, and the six C2 banks,
# from the figures of the capacitor deck
proc model_params::capacitors {caps} {
    set c1 {}
    for {set code 0} {$code < 32} {incr code} {
        lappend c1 [number $caps c1_code_$code]
    }
    set c1_16 [lindex $c1 16]
    set gains [list 1.0 \
        [expr {[number $caps c1_path2_code_16] / $c1_16}] \
        [expr {[number $caps c1_path3_code_16] / $c1_16}]]
    set c2 {}
    foreach bank {1_0 1_1 2_0 2_1 3_0 3_1} {
        lappend c2 [number $caps c2_$bank]
    }
    return [list $c1 $gains $c2]
}

# Q of a mode at 3 fs/8 (eighths 3) or fs/8 (eighths 1) from its pole radius per slot
proc model_params::window_q {radius eighths} {
    expr {$eighths * acos(-1) / 8.0 / -log($radius)}
}

# Every key of the model from the block decks, as a dict of value lists. The block
# ring-down's own figures are left in model_params::readout_figures.
# With comparator 0 the comparator deck is left out, and so are comp_ratio and comp_offset,
# for a bench that holds the search in reset. With readout 0 the block ring-down is left out,
# which costs as much as the other decks together, and the model reads out with no leak or
# loss beyond the OTA's gain and with the cubic of the OTA's DC transfer. With the drawn trim
# array and bootstrapped switches the ring-down reads a leak of 0.39% at tt, and the model
# without it reads Q about 2% high (27.95 against 27.37), so the mismatch benches at tt that
# leave it out carry that error.
proc model_params::measure {folder header netlist root {comparator 1} {readout 0}} {
    variable decks
    variable cubic_range
    file mkdir $folder
    foreach name $decks {
        if {$name eq "comparator_split" && !$comparator} { continue }
        if {$name eq "readout_ringdown" && !$readout} { continue }
        set figures($name) [run_deck $folder $header $netlist $root $name]
    }

    set caps $figures(resonator_caps)
    lassign [capacitors $caps] c1 gains c2
    set c1_16 [lindex $c1 16]

    set ota $figures(ota_transfer)
    set c_sum [expr {[number $caps c_sum_resonator] + [number $ota c_in_ota]}]
    set beta [expr {($c1_16 + [lindex $c2 0]) / ($c1_16 + [lindex $c2 0] + $c_sum)}]
    set outputs {}
    set inputs {}
    for {set point 0} {[dict exists $ota transfer_out_$point]} {incr point} {
        lappend outputs [number $ota transfer_out_$point]
        lappend inputs [number $ota transfer_in_$point]
    }
    set fit [ota_fit $outputs $inputs $beta $cubic_range]

    # readout terms from the block ring-down
    variable large_window
    variable small_window
    variable ringdown_code
    variable readout_figures
    if {$readout} {
        set wave [samples::read_wrdata [file join $folder readout_ringdown wave.txt] \
            {time v(phie) v(outp) v(outn)}]
        lassign [mean_readout [lindex $c1 $ringdown_code] $gains $c2 $c_sum [dict get $fit ota_gain]] \
            ratio closed_loop
        set large [ringdown_window $wave {*}$large_window]
        set small [ringdown_window $wave {*}$small_window]
        set readout_figures [readout_fit $large $small $ratio $closed_loop]
        foreach {name window} [list large $large small $small] {
            dict set readout_figures q_$name [window_q [dict get $window r_centre] 3]
            dict set readout_figures q_fs8_$name [window_q [dict get $window r_lower] 1]
            dict set readout_figures amplitude_$name [dict get $window amplitude]
        }
    } else {
        set readout_figures [dict create settle_leak 0.0 readout_loss 0.0 \
            ota_cubic [dict get $fit ota_cubic]]
    }
    dict set readout_figures ota_cubic_dc [dict get $fit ota_cubic]

    set trip {}
    if {$comparator} {
        set split $figures(comparator_split)
        foreach flag {edge_high edge_low} {
            if {[number $split $flag] != 0} {
                error "comparator split: the trip ratio lies at an edge of its bisection window ($flag)"
            }
        }
        set trip [split_trip [number $split v1_high] [number $split trip_high] \
            [number $split v1_low] [number $split trip_low]]
    }

    set bias $figures(bias_levels)
    return [dict create \
        vocm [number $bias vocm_v] \
        c1 $c1 \
        c1_gain $gains \
        c2 $c2 \
        t_sample {0 0 0} \
        c_sum $c_sum \
        ota_gain [dict get $fit ota_gain] \
        settle_leak [dict get $readout_figures settle_leak] \
        readout_loss [dict get $readout_figures readout_loss] \
        ota_offset [number $ota ota_offset] \
        ota_cubic [dict get $readout_figures ota_cubic] \
        kick [number $bias kick_v] \
        {*}$trip]
}

# Write a parameter file that model/curlew_if.sv reads
proc model_params::write {path parameters} {
    variable keys
    set lines [list "# model parameters, written by scripts/lib/model_params.tcl from block simulations"]
    foreach {key count} $keys {
        if {$key in {comp_ratio comp_offset} && ![dict exists $parameters comp_ratio]
            && ![dict exists $parameters comp_offset]} {
            continue
        }
        if {![dict exists $parameters $key]} {
            error "model parameters: no $key"
        }
        set values [dict get $parameters $key]
        if {[llength $values] != $count} {
            error "model parameters: $key has [llength $values] values, expected $count"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "model parameters: $key value '$value' is not a number"
            }
        }
        lappend lines "$key [join [lmap value $values {format %.9g $value}] { }]"
    }
    foreach key [dict keys $parameters] {
        if {[lsearch -exact $keys $key] < 0 || [lsearch -exact $keys $key] % 2} {
            error "model parameters: unknown key $key"
        }
    }
    decks::write_file $path "[join $lines \n]\n"
}
