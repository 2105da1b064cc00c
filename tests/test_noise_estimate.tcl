# Known-answer tests of the noise estimate

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
check::load_misses [file join $here misses.txt]

set script [file join $root scripts noise_estimate.tcl]
set cases [file join $here cases noise]
set work [file join [pwd] build tests noise]
file mkdir $work
source $script

# Without a path the script reads noise.txt in SIGNOFF_DIR, as in a bench run.
proc figures_in {folder args} {
    global script
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {check::figures $script {*}$args} result]
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_CORNER)
    array set ::env $saved
    if {$code} { error $result }
    return $result
}

# Sampled section in the charge domain, differential, input at zero:
#   Vout(m) = [q1(m) + C2 w(m-4)] / (C1 + C2) + n(m),   w(m) = -Vout(m) + q2(m) / C2
# q1 is the charge left on C1 when it samples, q2 that left on C2 when it captures,
# and n the OTA noise on an output sample, which the capture takes along. Each source
# is run alone. Returns the output power over 200 kHz around 3 fs / 8, from the mean
# periodogram of the bins in the band, segments of 4096 samples.
proc recursion_band {source c1 c2 sigma seed segments} {
    set sample_rate 28.53e6
    set length 4096
    set settle 1000
    set pi [expr {acos(-1.0)}]
    expr {srand($seed)}

    set centre [expr {3 * $length / 8}]
    set half [expr {int(100e3 / ($sample_rate / $length))}]
    set coefficients {}
    for {set k [expr {$centre - $half}]} {$k <= $centre + $half} {incr k} {
        lappend coefficients [expr {2.0 * cos(2.0 * $pi * $k / $length)}]
    }

    set captured {0.0 0.0 0.0 0.0}
    set sum 0.0
    set count 0
    set total [expr {$settle + $segments * $length}]
    set states [lrepeat [llength $coefficients] {0.0 0.0}]
    for {set m 0} {$m < $total} {incr m} {
        # Box-Muller
        set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        set q1 0.0
        set q2 0.0
        set ota 0.0
        switch -- $source {
            c1 { set q1 [expr {$sigma * $gauss}] }
            c2 { set q2 [expr {$sigma * $gauss}] }
            ota { set ota [expr {$sigma * $gauss}] }
        }
        set out [expr {($q1 + $c2 * [lindex $captured 0]) / ($c1 + $c2) + $ota}]
        set captured [lreplace $captured 0 0]
        lappend captured [expr {-$out + $q2 / $c2}]

        if {$m < $settle} { continue }
        set next {}
        foreach coefficient $coefficients state $states {
            lassign $state s1 s2
            lappend next [list [expr {$out + $coefficient * $s1 - $s2}] $s1]
        }
        set states $next
        if {($m - $settle + 1) % $length == 0} {
            foreach coefficient $coefficients state $states {
                lassign $state s1 s2
                set sum [expr {$sum + ($s1 * $s1 + $s2 * $s2 - $coefficient * $s1 * $s2)}]
                incr count
            }
            set states [lrepeat [llength $coefficients] {0.0 0.0}]
        }
    }
    # one-sided density 2 |X|^2 / (N fs), times the band
    return [expr {2.0 * $sum / $count / ($length * $sample_rate) * 200e3}]
}

# Section of the case files: C1 230 fF + 16 units of 6.35 fF = 331.6 fF against
# 1.81 pF gives a = 0.8452, the trimmed value the script assumes.
set kt125 [expr {1.380649e-23 * 398.15}]
set c1_case [expr {230e-15 + 16 * 6.35e-15}]
set c2_case 1.81e-12
set ota_case 77.4e-6
set expected [dict create]
foreach {source sigma seed} [list \
        c1 [expr {sqrt(2.0 * $kt125 * $c1_case)}] 11 \
        c2 [expr {sqrt(2.0 * $kt125 * $c2_case)}] 12 \
        ota $ota_case 13] {
    set power [recursion_band $source $c1_case $c2_case $sigma $seed 32]
    dict set expected $source [expr {sqrt($power) * 1e6}]
}
set sum 0.0
dict for {source rms} $expected { set sum [expr {$sum + $rms ** 2}] }
dict set expected total [expr {sqrt($sum)}]
puts "recursion at 125 C, uVrms: $expected"

# Each recursion figure averages 928 periodogram values, so it carries about 1.7%
# of random error in rms; 6% still catches the OTA term's gain taken as a / (1 - a).
proc near_recursion {what value reference} {
    check::near $what $value $reference [expr {0.06 * $reference}]
}

check::run section_terms_125 {
    set terms [noise_estimate::terms [noise_estimate::read_input [file join $cases section_125c.txt]] 16]
    foreach name {c1 c2 ota} {
        near_recursion $name [expr {[dict get $terms $name] * 1e6}] [dict get $expected $name]
    }
}

check::run section_total_125 {
    set result [check::figures $script --code 16 [file join $cases section_125c.txt]]
    near_recursion vn_uvrms [dict get $result vn_uvrms] [dict get $expected total]
}

# The OTA term must carry the whole recirculation: 1 / a times the C2 term's gain.
check::run ota_gain_not_a_over_1_minus_a {
    set terms [noise_estimate::terms [noise_estimate::read_input [file join $cases section_125c.txt]] 16]
    set low [expr {[dict get $expected ota] * 0.8451}]
    if {abs([dict get $terms ota] * 1e6 - $low) < 0.06 * $low} {
        error "ota term [expr {[dict get $terms ota] * 1e6}] uV matches the a / (1 - a) gain"
    }
}

# At 27 C every term is kT, so the total scales by sqrt(300.15 / 398.15).
check::run section_total_27 {
    set result [check::figures $script --code 16 [file join $cases section_27c.txt]]
    set scale [expr {sqrt(300.15 / 398.15)}]
    set reference [expr {sqrt(([dict get $expected c1] ** 2 + [dict get $expected c2] ** 2) * $scale ** 2
        + [dict get $expected ota] ** 2)}]
    near_recursion vn_uvrms [dict get $result vn_uvrms] $reference
}

# Code 8 against code 16: C1 of 280.8 fF, so the C1 term rises by sqrt(331.6 / 280.8).
check::run c1_at_trim_code {
    set values [noise_estimate::read_input [file join $cases section_125c.txt]]
    set ratio [expr {[dict get [noise_estimate::terms $values 8] c1] / [dict get [noise_estimate::terms $values 16] c1]}]
    check::near c1_ratio $ratio [expr {sqrt(331.6 / 280.8)}] 0.001
    set result [check::figures $script --code 8 [file join $cases section_125c.txt]]
    check::near vn_c1_uvrms [dict get $result vn_c1_uvrms] [expr {[dict get $expected c1] * sqrt(331.6 / 280.8)}] \
        [expr {0.06 * [dict get $expected c1]}]
}

# the codes table is read at the corner that signoff names
check::run codes_by_corner {
    file copy -force [file join $cases section_125c.txt] [file join $work noise.txt]
    set ::env(SIGNOFF_CORNER) ss_cold
    set cold [figures_in $work --codes {tt 16 ss_cold 8}]
    set ::env(SIGNOFF_CORNER) tt
    set typical [figures_in $work --codes {tt 16 ss_cold 8}]
    check::near cold_over_typical [expr {[dict get $cold vn_c1_uvrms] / [dict get $typical vn_c1_uvrms]}] \
        [expr {sqrt(331.6 / 280.8)}] 0.002
}

check::run corner_option_wins {
    set result [check::figures $script --codes {tt 8 ff_hot 16} --corner ff_hot [file join $cases section_125c.txt]]
    near_recursion vn_uvrms [dict get $result vn_uvrms] [dict get $expected total]
}

# RC sampling: the whole-band noise of 1 kohm and 1 pF from ngspice, folded
# flat into 0 to fs/2 and taken back over 0 to fs/2, is kT/C again.
check::run rc_gives_kt_over_c {
    set values [noise_estimate::read_input [file join $cases rc_1k_1p.txt]]
    set variance [expr {[dict get $values ota_noise_vrms] ** 2}]
    set folded [noise_estimate::band_power $variance [expr {28.53e6 / 2}]]
    set kt_over_c [expr {1.380649e-23 * 300.15 / 1e-12}]
    check::near folded_over_kt_c [expr {$folded / $kt_over_c}] 1.0 0.01
}

check::run band_share {
    check::near share [noise_estimate::band_power 1.0 200e3] 0.0140203 1e-6
}

check::run says_estimate {
    set output [exec tclsh $script --code 16 [file join $cases section_125c.txt] 2>@1]
    if {![regexp {note: vn_uvrms is an estimate.*trim code 16} $output]} {
        error "no estimate note in: $output"
    }
}

# bad input must fail
foreach name {missing_key garbled_value empty_value duplicate_key empty old_keys} {
    check::run ${name}_fails {
        check::must_fail $script --code 16 [file join $cases $name.txt]
    }
}

check::run missing_file_fails {
    check::must_fail $script --code 16 [file join $cases no_such_file.txt]
}

check::run no_code_fails {
    check::must_fail $script [file join $cases section_125c.txt]
}

check::run code_out_of_range_fails {
    check::must_fail $script --code 32 [file join $cases section_125c.txt]
}

check::run garbled_code_fails {
    check::must_fail $script --code twelve [file join $cases section_125c.txt]
}

check::run corner_not_in_codes_fails {
    check::must_fail $script --codes {tt 12 ss_hot 10} --corner ff_hot [file join $cases section_125c.txt]
}

check::run codes_without_corner_fails {
    set saved [array get ::env SIGNOFF_CORNER]
    unset -nocomplain ::env(SIGNOFF_CORNER)
    set code [catch {check::must_fail $script --codes {tt 12} [file join $cases section_125c.txt]} message]
    array set ::env $saved
    if {$code} { error $message }
}

check::run no_input_fails {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {check::must_fail $script --code 16} message]
    array set ::env $saved
    if {$code} { error $message }
}

check::finish
