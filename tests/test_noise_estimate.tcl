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

# Without an argument the script reads noise.txt in SIGNOFF_DIR, as in a bench run.
proc figures_in {folder} {
    global script
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {check::figures $script} result]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$code} { error $result }
    return $result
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

# Section at 125 C, worked by hand: 2kT/C1, 2kT/C2 (a/(1-a))^2,
# vota^2 (a/(1-a))^2 and 2kT/C2, each times 200 kHz / 14.265 MHz, give
# 21.580, 50.347, 50.001 and 9.228 uV, 74.738 uV in all.
check::run section_terms_125 {
    set terms [noise_estimate::terms [noise_estimate::read_input [file join $cases section_125c.txt]]]
    check::near c1 [expr {[dict get $terms c1] * 1e6}] 21.580 0.02
    check::near c2 [expr {[dict get $terms c2] * 1e6}] 50.347 0.05
    check::near ota [expr {[dict get $terms ota] * 1e6}] 50.001 0.05
    check::near output [expr {[dict get $terms output] * 1e6}] 9.228 0.01
}

check::run section_total_125 {
    set result [check::figures $script [file join $cases section_125c.txt]]
    check::near vn_uvrms [dict get $result vn_uvrms] 74.738 0.1
}

# the same section at 27 C gives 69.471 uV, so the temperature is read
check::run section_total_27 {
    set result [check::figures $script [file join $cases section_27c.txt]]
    check::near vn_uvrms [dict get $result vn_uvrms] 69.471 0.1
}

check::run says_estimate {
    set output [exec tclsh $script [file join $cases section_125c.txt] 2>@1]
    if {![regexp {note: vn_uvrms is an estimate} $output]} {
        error "no estimate note in: $output"
    }
}

check::run reads_signoff_dir {
    file copy -force [file join $cases section_125c.txt] [file join $work noise.txt]
    check::near vn_uvrms [dict get [figures_in $work] vn_uvrms] 74.738 0.1
}

# bad input must fail
foreach name {missing_key garbled_value empty_value duplicate_key empty} {
    check::run ${name}_fails {
        check::must_fail $script [file join $cases $name.txt]
    }
}

check::run missing_file_fails {
    check::must_fail $script [file join $cases no_such_file.txt]
}

check::run no_input_fails {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {check::must_fail $script} message]
    array set ::env $saved
    if {$code} { error $message }
}

check::finish
