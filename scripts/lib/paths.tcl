# Per-path gain and sampling instant from the readout charges of the track-and-hold and
# resonator paths (benches/image_paths.sp)

package require Tcl 8.6
source [file join [file dirname [info script]] samples.tcl]

namespace eval paths {
    variable slot 35.05e-9
    variable common 0.55
    # phie falls this long before a slot ends (benches/common/clocks.sp, tearly + tedge/2)
    variable early 3.1e-9
    # the ramp through a sampling instant starts this long before the phie fall
    variable lead 2.5e-9
    variable edge 0.4e-9
}

# Differential input level and slope at each sampling instant, and the output level of each
# slot, from a fixed pseudo-random sequence. Returns a dict of three lists, one entry a slot.
proc paths::sequence {slots level slope output seed} {
    expr {srand($seed)}
    set result [dict create level {} slope {} output {}]
    for {set s 0} {$s < $slots} {incr s} {
        dict lappend result level [expr {$level * (2.0 * rand() - 1.0)}]
        dict lappend result slope [expr {$slope * (2.0 * rand() - 1.0)}]
        dict lappend result output [expr {$output * (2.0 * rand() - 1.0)}]
    }
    return $result
}

# Breakpoints of the differential input. In slot s it holds, ramps through the phie fall at
# its slope and keeps on ramping until just after the slot ends, when the next slot's
# start value takes over within one edge.
proc paths::input_points {sequence} {
    variable slot
    variable early
    variable lead
    variable edge
    set points {}
    set count [llength [dict get $sequence level]]
    for {set s 0} {$s < $count} {incr s} {
        set level [lindex [dict get $sequence level] $s]
        set rate [lindex [dict get $sequence slope] $s]
        set fall [expr {($s + 1) * $slot - $early}]
        set start [expr {$level - $rate * $lead}]
        set begin [expr {$s == 0 ? 0.0 : $s * $slot + 0.05e-9 + $edge}]
        set end [expr {($s + 1) * $slot + 0.05e-9}]
        lappend points $begin $start [expr {$fall - $lead}] $start \
            $end [expr {$level + $rate * ($end - $fall)}]
    }
    return $points
}

# Breakpoints of the differential output, one level a slot
proc paths::output_points {sequence} {
    variable slot
    variable edge
    set points {}
    set count [llength [dict get $sequence output]]
    for {set s 0} {$s < $count} {incr s} {
        set value [lindex [dict get $sequence output] $s]
        set begin [expr {$s == 0 ? 0.0 : $s * $slot + 0.05e-9 + $edge}]
        lappend points $begin $value [expr {($s + 1) * $slot + 0.05e-9}] $value
    }
    return $points
}

# A PWL source of one side, common + sign * differential / 2
proc paths::pwl {name positive negative points sign} {
    variable common
    set line "$name $positive $negative pwl("
    set fields {}
    foreach {time value} $points {
        lappend fields [format "%.6e %.9f" $time [expr {$common + $sign * $value / 2.0}]]
    }
    set lines {}
    for {set i 0} {$i < [llength $fields]} {incr i 4} {
        lappend lines "+ [join [lrange $fields $i [expr {$i + 3}]] { }]"
    }
    return "$line\n[join $lines \n])"
}

# Deck lines for the sources and the run length
proc paths::stimulus {sequence} {
    variable slot
    set slots [llength [dict get $sequence level]]
    set input [input_points $sequence]
    set output [output_points $sequence]
    set lines [list \
        [pwl vsrc_p src_p 0 $input 1] [pwl vsrc_n src_n 0 $input -1] \
        [pwl vout_p out_p 0 $output 1] [pwl vout_n out_n 0 $output -1] \
        [format ".param tstop=%.6e" [expr {$slots * $slot + 1e-9}]] \
        ".csparam tstop={tstop}"]
    join $lines \n
}

# Slot boundaries, midway between the fall of one path phase and the rise of the next
proc paths::boundaries {wave} {
    set times [dict get $wave time]
    set rises {}
    set falls {}
    foreach phase {v(phi1) v(phi2) v(phi3)} {
        set values [dict get $wave $phase]
        lappend falls {*}[samples::clock_falls $times $values]
        lappend rises {*}[samples::clock_falls $times [lmap value $values {expr {-$value}}]]
    }
    set rises [lsort -real $rises]
    set falls [lsort -real $falls]
    set result {}
    foreach fall $falls {
        set next [lsearch -real -sorted -bisect $rises $fall]
        incr next
        if {$next < [llength $rises]} {
            lappend result [expr {($fall + [lindex $rises $next]) / 2.0}]
        }
    }
    return $result
}

# One record a readout slot: the slot's index, the bank read, the charge into the summing
# nets (p less n), the differential input and its slope at the previous slot's phie fall,
# and the output held in this slot and four slots before.
proc paths::records {wave} {
    set times [dict get $wave time]
    set falls [samples::clock_falls $times [dict get $wave v(phie)]]
    set bounds [boundaries $wave]
    if {[llength $falls] < 8 || [llength $bounds] < 8} {
        error "the record holds too few slots ([llength $falls] phie falls)"
    }
    set input [samples::difference [dict get $wave v(src_p)] [dict get $wave v(src_n)]]
    set output [samples::difference [dict get $wave v(out_p)] [dict get $wave v(out_n)]]
    set charge [samples::difference [dict get $wave charge_p] [dict get $wave charge_n]]
    set bank_high [expr {[tcl::mathfunc::max {*}[dict get $wave v(phie)]] / 2.0}]

    # each phie fall lies in the slot that the boundaries before and after it close
    set slots {}
    foreach fall $falls {
        set after [lsearch -real -sorted -bisect $bounds $fall]
        if {$after >= 0 && $after + 1 < [llength $bounds]} {
            lappend slots [list $fall [lindex $bounds $after] [lindex $bounds [expr {$after + 1}]]]
        }
    }

    set result {}
    set step 1e-9
    for {set n 4} {$n < [llength $slots]} {incr n} {
        lassign [lindex $slots $n] fall begin end
        set previous [lindex $slots [expr {$n - 1}] 0]
        if {abs($fall - $previous - ($end - $begin)) > 1e-9} {
            error "slot at [format %.4g $fall] s is not one slot after the one before"
        }
        lassign [samples::values_at $times $charge [list $begin $end]] q_begin q_end
        lassign [samples::values_at $times $input \
            [list [expr {$previous - $step}] $previous [expr {$previous + $step}]]] before at later
        set out_now [lindex [samples::values_at $times $output [list $fall]] 0]
        set out_past [lindex [samples::values_at $times $output \
            [list [lindex $slots [expr {$n - 4}] 0]]] 0]
        set bank [expr {[lindex [samples::values_at $times [dict get $wave v(bank)] [list $fall]] 0] \
            > $bank_high ? 1 : 0}]
        lappend result [dict create fall $fall bank $bank charge [expr {$q_end - $q_begin}] \
            input $at slope [expr {($later - $before) / (2.0 * $step)}] \
            output $out_now past $out_past]
    }
    return $result
}

# Path of each record: the phase that was high in its slot
proc paths::path_of {wave fall} {
    set times [dict get $wave time]
    set best 0
    set highest -Inf
    foreach phase {v(phi1) v(phi2) v(phi3)} number {1 2 3} {
        set value [lindex [samples::values_at $times [dict get $wave $phase] \
            [list [expr {$fall - 10e-9}]]] 0]
        if {$value > $highest} {
            set highest $value
            set best $number
        }
    }
    return $best
}

# Fit one path's records to
#   charge = C1 (input + slope t - output) - C2[bank] (output + past) + offset[bank]
# and return c1, t_sample, c2_0, c2_1 and the rms residual as a share of C1 times the
# largest input.
proc paths::fit {records} {
    set rows {}
    set observations {}
    set seen {0 0}
    set largest 0.0
    foreach record $records {
        set bank [dict get $record bank]
        lset seen $bank [expr {[lindex $seen $bank] + 1}]
        set drive [expr {[dict get $record input] - [dict get $record output]}]
        set feedback [expr {-([dict get $record output] + [dict get $record past])}]
        set largest [expr {max($largest, abs([dict get $record input]))}]
        lappend rows [list $drive [dict get $record slope] \
            [expr {$bank == 0 ? $feedback : 0.0}] [expr {$bank == 1 ? $feedback : 0.0}] \
            [expr {$bank == 0 ? 1.0 : 0.0}] [expr {$bank == 1 ? 1.0 : 0.0}]]
        lappend observations [dict get $record charge]
    }
    foreach bank {0 1} {
        if {[lindex $seen $bank] < 4} {
            error "bank $bank is read [lindex $seen $bank] times, at least 4 are needed"
        }
    }
    set solution [samples::least_squares $rows $observations]
    lassign $solution c1 moment c2_0 c2_1
    if {!($c1 > 0.0) || !($c2_0 > 0.0) || !($c2_1 > 0.0)} {
        error "the fit gives a capacitance that is not positive (C1 $c1, C2 $c2_0 $c2_1)"
    }

    set sum 0.0
    foreach row $rows observation $observations {
        set model 0.0
        foreach x $row c $solution { set model [expr {$model + $x * $c}] }
        set sum [expr {$sum + ($observation - $model) ** 2}]
    }
    set rms [expr {sqrt($sum / [llength $rows])}]
    dict create c1 $c1 t_sample [expr {$moment / $c1}] c2_0 $c2_0 c2_1 $c2_1 \
        residual [expr {$largest > 0.0 ? $rms / ($c1 * $largest) : Inf}]
}

# Every path's figures from a wave file of benches/image_paths.sp
# The first two readouts are left out. vsum settles by about 1 mV from the operating point
# over the first 250 ns, and the p and n capacitors of a path differ, so some of its
# common-mode charge shows in the difference.
proc paths::measure {path {skip 2}} {
    set names {time v(phi1) v(phi2) v(phi3) v(phie) v(bank) v(src_p) v(src_n)
        v(out_p) v(out_n) charge_p charge_n}
    set wave [samples::read_wrdata $path $names]
    set records [lrange [records $wave] $skip end]
    set grouped [dict create 1 {} 2 {} 3 {}]
    foreach record $records {
        dict lappend grouped [path_of $wave [dict get $record fall]] $record
    }
    set result [dict create]
    foreach number {1 2 3} {
        dict set result $number [fit [dict get $grouped $number]]
    }
    return $result
}
