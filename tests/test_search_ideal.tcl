# Tests of the logic bench's ideal code

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $root scripts lib search_ideal.tcl]
check::load_misses [file join $here misses.txt]

set cases [file join $here cases logic_ideal]

proc must_error {body} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error, got '$message'"
    }
}

proc expect {what value want} {
    if {$value ne $want} {
        error "$what is '$value', expected '$want'"
    }
}

# C1 = 300 fF + 5 fF a code, C2 = 2.04 pF: a^4 crosses 0.507 between codes 15 and 16
check::run ideal_known {
    set params [search_ideal::read_params [file join $cases known.txt]]
    check::near "a at 16" [search_ideal::damping $params 16] 0.8429654 1e-6
    expect code [search_ideal::code $params] 15
}

# a positive comparator offset asks for more ring-down, so less damping
check::run ideal_offset_up {
    expect code [search_ideal::code [search_ideal::read_params [file join $cases offset_up.txt]]] 12
}
check::run ideal_offset_down {
    expect code [search_ideal::code [search_ideal::read_params [file join $cases offset_down.txt]]] 18
}

# Each readout takes the OTA offset off, so a positive offset lowers V2 against D V1.
check::run ideal_ota_offset {
    expect code [search_ideal::code [search_ideal::read_params [file join $cases ota_offset.txt]]] 13
}

# a low OTA gain loses charge in each readout, as more damping would
check::run ideal_ota_gain {
    set params [search_ideal::read_params [file join $cases known.txt]]
    dict set params ota_gain 300
    expect code [search_ideal::code $params] 13
}

check::run ideal_saturates_high {
    set params [search_ideal::read_params [file join $cases known.txt]]
    dict set params c2 [lrepeat 6 5e-12]
    expect code [search_ideal::code $params] 31
}
check::run ideal_saturates_low {
    set params [search_ideal::read_params [file join $cases known.txt]]
    dict set params c2 [lrepeat 6 1e-12]
    expect code [search_ideal::code $params] 0
}

# each path's C1 gain and each bank's C2 enter the mean of a
check::run ideal_path_mean {
    set params [search_ideal::read_params [file join $cases known.txt]]
    dict set params ota_gain 1e15
    dict set params c1_gain {1 1 2}
    dict set params c2 {2.04e-12 2.04e-12 2.04e-12 1.02e-12 2.04e-12 2.04e-12}
    set want [expr {(3 * 2.04 / (0.38 + 2.04) + 1.02 / (0.38 + 1.02) + 2 * 2.04 / (0.76 + 2.04)) / 6}]
    check::near "mean a" [search_ideal::damping $params 16] $want 1e-9
}

check::run params_garbled {
    must_error { search_ideal::read_params [file join $cases garbled.txt] }
}
check::run params_short_c1 {
    set params [search_ideal::read_params [file join $cases short_c1.txt]]
    must_error { search_ideal::code $params }
}
check::run params_no_ratio {
    set params [search_ideal::read_params [file join $cases no_ratio.txt]]
    must_error { search_ideal::code $params }
}
check::run params_missing {
    must_error { search_ideal::read_params [file join $cases nofile.txt] }
}

# one LSB either side
check::run within_one_lsb {
    foreach code {14 15 16} { expect "code $code" [search_ideal::within $code 15] 1 }
    foreach code {13 17 0 31} { expect "code $code" [search_ideal::within $code 15] 0 }
}
check::run within_not_a_code {
    must_error { search_ideal::within 32 15 }
    must_error { search_ideal::within x 15 }
}

check::finish
