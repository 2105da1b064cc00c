# Ideal result of the trim search for one section's model parameters

namespace eval search_ideal {}

# parameter file: key and values a line, # comments
proc search_ideal::read_params {path} {
    if {![file readable $path]} {
        error "missing parameter file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} { continue }
        set values [lrange $line 1 end]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path, line $number: '$value' is not a number"
            }
        }
        if {[llength $values] == 0} {
            error "$path, line $number: key [lindex $line 0] has no value"
        }
        dict set params [lindex $line 0] $values
    }
    return $params
}

proc search_ideal::values {params key count} {
    if {![dict exists $params $key]} {
        error "no $key in the parameters"
    }
    set values [dict get $params $key]
    if {[llength $values] != $count} {
        error "$key has [llength $values] values, not $count"
    }
    return $values
}

# a = C2/(C1+C2) at one code with the OTA's closed-loop factor of each readout, averaged
# over the three paths and both banks
proc search_ideal::damping {params code} {
    set c1 [lindex [values $params c1 32] $code]
    set gains [values $params c1_gain 3]
    set c2 [values $params c2 6]
    set gain [values $params ota_gain 1]
    set c_sum [values $params c_sum 1]
    set sum 0.0
    for {set path 0} {$path < 3} {incr path} {
        foreach bank {0 1} {
            set feedback [lindex $c2 [expr {2 * $path + $bank}]]
            set total [expr {$c1 * [lindex $gains $path] + $feedback}]
            set loop [expr {$gain * $total / ($total + $c_sum)}]
            set sum [expr {$sum + $feedback / $total * $loop / (1.0 + $loop)}]
        }
    }
    return [expr {$sum / 6.0}]
}

# A trial keeps its bit when V2 beats comp_ratio V1 + comp_offset. Each readout takes off
# the OTA offset Vos, so V1 = a kick - Vos and V2 = a^4 V1 - Vos (1 - a)(1 + a^2).
proc search_ideal::keeps {params code} {
    set a [damping $params $code]
    set ratio [values $params comp_ratio 1]
    set offset [values $params comp_offset 1]
    set ota_offset [values $params ota_offset 1]
    set v1 [expr {$a * [values $params kick 1] - $ota_offset}]
    if {$v1 <= 0} {
        error "V1 is $v1; the kick must be positive"
    }
    set share [expr {($offset + $ota_offset * (1.0 - $a) * (1.0 + $a * $a)) / $v1}]
    return [expr {$a ** 4 > $ratio + $share}]
}

# The successive approximation ends on the highest code whose trial keeps its bit,
# or on 0 where none does, because more C1 means more damping.
proc search_ideal::code {params} {
    for {set code 31} {$code >= 0} {incr code -1} {
        if {[keeps $params $code]} {
            return $code
        }
    }
    return 0
}

# A found code passes within one LSB of the ideal, either side
proc search_ideal::within {code ideal} {
    foreach value [list $code $ideal] {
        if {![string is integer -strict $value] || $value < 0 || $value > 31} {
            error "'$value' is not a 5-bit code"
        }
    }
    return [expr {abs($code - $ideal) <= 1}]
}
