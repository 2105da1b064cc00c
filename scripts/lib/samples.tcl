# Waveform reading, slot sampling and least-squares fits for the section's measurements

package require Tcl 8.6
package require math::linearalgebra

namespace eval samples {}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from vector name to list of values; every named vector must be there.
proc samples::read_wrdata {path names} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform file $path holds no data"
    }

    set header [string tolower [string trim [lindex $lines 0]]]
    set columns {}
    foreach name $names {
        set column [lsearch -exact $header [string tolower $name]]
        if {$column < 0} {
            error "waveform file $path has no vector $name (header: $header)"
        }
        lappend columns $column
    }

    set width [llength $header]
    set data [dict create]
    foreach name $names { dict set data $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [string trim $line]
        if {[llength $fields] != $width} {
            error "line $number of $path has [llength $fields] fields, expected $width"
        }
        foreach name $names column $columns {
            set value [lindex $fields $column]
            if {![string is double -strict $value]} {
                error "line $number of $path: '$value' is not a number"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

# Times at which a waveform crosses a level going down, by linear interpolation
proc samples::falling_crossings {times values level} {
    set crossings {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value >= $level && $value < $level} {
            set share [expr {($previous_value - $level) / ($previous_value - $value)}]
            lappend crossings [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

# Falling edges of a clock through the middle of its swing
proc samples::clock_falls {times clock} {
    set level [expr {([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock]) / 2.0}]
    falling_crossings $times $clock $level
}

# Linear interpolation of a waveform at the given times (both in ascending order)
proc samples::values_at {times values at_times} {
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach time $at_times {
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error "sample time $time lies outside the waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

proc samples::difference {a b} {
    set result {}
    foreach x $a y $b { lappend result [expr {$x - $y}] }
    return $result
}

# Keep the times that lie inside a window
proc samples::window {times from to} {
    set result {}
    foreach time $times {
        if {$time >= $from && $time <= $to} { lappend result $time }
    }
    return $result
}

# Least squares: rows of the design matrix and the observations. A ridge, as a share of the
# normal matrix's mean diagonal, keeps a rank-deficient fit solvable.
proc samples::least_squares {rows observations {ridge 0.0}} {
    set columns [llength [lindex $rows 0]]
    if {[llength $rows] < $columns} {
        error "too few samples ([llength $rows]) for $columns unknowns"
    }
    set normal [math::linearalgebra::mkMatrix $columns $columns 0.0]
    set right [math::linearalgebra::mkVector $columns 0.0]
    foreach row $rows observation $observations {
        for {set i 0} {$i < $columns} {incr i} {
            set ri [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $ri * $observation}]
            for {set j 0} {$j < $columns} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $ri * [lindex $row $j]}]
            }
        }
    }
    if {$ridge > 0.0} {
        set trace 0.0
        for {set i 0} {$i < $columns} {incr i} { set trace [expr {$trace + [lindex $normal $i $i]}] }
        for {set i 0} {$i < $columns} {incr i} {
            lset normal $i $i [expr {[lindex $normal $i $i] + $ridge * $trace / $columns}]
        }
    }
    return [math::linearalgebra::solveGauss $normal $right]
}

# Amplitude, phase and mean of a sinusoid of known frequency through samples
proc samples::sine_fit {times values frequency} {
    set rows {}
    set omega [expr {2.0 * acos(-1) * $frequency}]
    foreach time $times {
        lappend rows [list [expr {cos($omega * $time)}] [expr {sin($omega * $time)}] 1.0]
    }
    lassign [least_squares $rows $values] c s mean
    return [dict create amplitude [expr {hypot($c, $s)}] phase [expr {atan2(-$s, $c)}] mean $mean]
}

# complex helpers, numbers as {re im}
proc samples::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc samples::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc samples::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

# Roots of a monic polynomial z^n + p1 z^(n-1) + ... + pn (Durand-Kerner)
proc samples::monic_roots {coefficients} {
    set order [llength $coefficients]
    set roots {}
    for {set k 0} {$k < $order} {incr k} {
        set angle [expr {0.4 + 2.0 * acos(-1) * $k / $order}]
        lappend roots [list [expr {0.9 * cos($angle)}] [expr {0.9 * sin($angle)}]]
    }
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set moved 0.0
        for {set k 0} {$k < $order} {incr k} {
            set z [lindex $roots $k]
            set value {1.0 0.0}
            foreach p $coefficients {
                set value [cmul $value $z]
                lset value 0 [expr {[lindex $value 0] + $p}]
            }
            set denominator {1.0 0.0}
            for {set j 0} {$j < $order} {incr j} {
                if {$j != $k} {
                    set denominator [cmul $denominator [csub $z [lindex $roots $j]]]
                }
            }
            set step [cdiv $value $denominator]
            lset roots $k [csub $z $step]
            set moved [expr {max($moved, hypot([lindex $step 0], [lindex $step 1]))}]
        }
        if {$moved < 1e-14} { break }
    }
    return $roots
}

# Fit v(m) = c1 v(m-1) + ... + c4 v(m-4) + d and return the poles' modes:
# a list of {frequency q radius}, one for each pole in the upper half plane.
proc samples::ringdown_modes {values sample_rate} {
    if {[llength $values] < 16} {
        error "too few ring-down samples ([llength $values])"
    }
    set rows {}
    set observations {}
    for {set m 4} {$m < [llength $values]} {incr m} {
        lappend rows [list [lindex $values [expr {$m - 1}]] [lindex $values [expr {$m - 2}]] \
            [lindex $values [expr {$m - 3}]] [lindex $values [expr {$m - 4}]] 1.0]
        lappend observations [lindex $values $m]
    }
    lassign [least_squares $rows $observations] c1 c2 c3 c4
    set poles [monic_roots [list [expr {-$c1}] [expr {-$c2}] [expr {-$c3}] [expr {-$c4}]]]

    set modes {}
    set pi [expr {acos(-1)}]
    foreach pole $poles {
        lassign $pole re im
        if {$im <= 0.0} { continue }
        set radius [expr {hypot($re, $im)}]
        set angle [expr {atan2($im, $re)}]
        if {$radius >= 1.0} {
            set q Inf
        } else {
            set q [expr {$angle / (-2.0 * log($radius))}]
        }
        lappend modes [list [expr {$angle / (2.0 * $pi) * $sample_rate}] $q $radius]
    }
    return [lsort -real -index 0 $modes]
}

# Amplitudes of tones of known frequency through samples, by one least-squares fit with a mean
proc samples::tone_amplitudes {times values frequencies} {
    set pi [expr {acos(-1)}]
    set rows {}
    foreach time $times {
        set row {}
        foreach frequency $frequencies {
            set phase [expr {2.0 * $pi * $frequency * $time}]
            lappend row [expr {cos($phase)}] [expr {sin($phase)}]
        }
        lappend rows [linsert $row end 1.0]
    }
    set fit [samples::least_squares $rows $values]
    set amplitudes {}
    foreach {c s} [lrange $fit 0 end-1] {
        lappend amplitudes [expr {hypot($c, $s)}]
    }
    return $amplitudes
}

# Transform of samples at the given instants, at one frequency, as {re im}
proc samples::transform {instants values frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set re 0.0
    set im 0.0
    foreach time $instants value $values {
        set re [expr {$re + $value * cos($omega * $time)}]
        set im [expr {$im - $value * sin($omega * $time)}]
    }
    list $re $im
}

# Mean spacing of sample instants
proc samples::rate {instants} {
    if {[llength $instants] < 2} {
        error "fewer than two sample instants"
    }
    expr {([llength $instants] - 1) / ([lindex $instants end] - [lindex $instants 0])}
}

# Steady response to a tone that may still be building up. The section's samples obey a
# fourth-order recursion driven by the tone, so the fit is
#   v(m) = c1 v(m-1) + ... + c4 v(m-4) + p cos(w t_m) + q sin(w t_m) + d
# and the steady amplitude is |p - jq| / |1 - sum ck exp(-jwkT)|. Its transient rings at the
# section's own poles, whatever the tone's frequency. A settled record leaves the lags
# collinear with the tone, so a small ridge picks the least-norm fit, which gives the same
# steady response.
proc samples::resonant_sine_fit {times values frequency rate} {
    if {[llength $values] < 16} {
        error "too few samples ([llength $values]) for the build-up fit"
    }
    set pi [expr {acos(-1)}]
    set omega [expr {2.0 * $pi * $frequency}]
    set rows {}
    set observations {}
    for {set m 4} {$m < [llength $values]} {incr m} {
        set time [lindex $times $m]
        lappend rows [list [lindex $values [expr {$m - 1}]] [lindex $values [expr {$m - 2}]] \
            [lindex $values [expr {$m - 3}]] [lindex $values [expr {$m - 4}]] \
            [expr {cos($omega * $time)}] [expr {sin($omega * $time)}] 1.0]
        lappend observations [lindex $values $m]
    }
    lassign [least_squares $rows $observations 1e-10] c1 c2 c3 c4 p q

    # denominator at the tone, one sample period apart per lag
    set step [expr {$omega / $rate}]
    set denominator {1.0 0.0}
    foreach c [list $c1 $c2 $c3 $c4] k {1 2 3 4} {
        set denominator [csub $denominator \
            [list [expr {$c * cos($k * $step)}] [expr {-$c * sin($k * $step)}]]]
    }
    set response [cdiv [list $p [expr {-$q}]] $denominator]
    lassign $response re im

    # time constant of the pole nearest 3fs/8
    set tau Inf
    set nearest Inf
    foreach pole [monic_roots [list [expr {-$c1}] [expr {-$c2}] [expr {-$c3}] [expr {-$c4}]]] {
        lassign $pole pole_re pole_im
        set distance [expr {abs(atan2($pole_im, $pole_re) - 0.75 * $pi)}]
        set radius [expr {hypot($pole_re, $pole_im)}]
        if {$distance < $nearest && $radius < 1.0 && $radius > 0.0} {
            set nearest $distance
            set tau [expr {-1.0 / ($rate * log($radius))}]
        }
    }
    return [dict create amplitude [expr {hypot($re, $im)}] phase [expr {atan2($im, $re)}] tau $tau]
}

# Start of a window: two slots after a marker first rises through its mid-level, or
# the given start if that is later
proc samples::after_rise {times marker start rate} {
    set middle [expr {([tcl::mathfunc::max {*}$marker] + [tcl::mathfunc::min {*}$marker]) / 2.0}]
    set rises [falling_crossings $times [lmap value $marker {expr {-$value}}] [expr {-$middle}]]
    if {[llength $rises] == 0 || $middle <= [tcl::mathfunc::min {*}$marker]} {
        error "the marker never rises"
    }
    expr {max($start, [lindex $rises 0] + 2.0 / $rate)}
}

# Sample instants of a slot waveform: the falls of v(phie) from..to, the window opening two
# slots after the marker vector's first rise where one is named. Returns the instants and
# the sample rate of the whole record.
proc samples::slot_instants {wave from to marker} {
    set times [dict get $wave time]
    set all_instants [clock_falls $times [dict get $wave v(phie)]]
    set rate [rate $all_instants]
    if {$marker ne ""} {
        set from [after_rise $times [dict get $wave $marker] $from $rate]
    }
    list [window $all_instants $from $to] $rate
}
