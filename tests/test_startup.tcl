# Tests of the deck handling behind the start-up and drift ring-down command

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $root scripts lib decks.tcl]
check::load_misses [file join $here misses.txt]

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

set header "* ss_hot\n.lib models.lib mos_ss\n.option seed=1 reltol=1e-3\n.temp 125\n.param vdd=1.14"
set bench "Ring-down at a fixed code\n.include benches/common/clocks.sp\n.include /abs/next.sp\n.param code=16\n.param aburst=0.2\na1 \[x\] \[y\] m\n.model m d_cosim sim_args=\[\"\$ROOT/build/rtl/a.vvp\"\]"

# other temperature extreme
check::run extreme_after_hot {
    expect extreme [decks::other_extreme 125] -40
}
check::run extreme_after_cold {
    expect extreme [decks::other_extreme -40] 125
}
check::run extreme_after_typical {
    expect extreme [decks::other_extreme 27] 125
}
check::run extreme_garbled {
    must_error { decks::other_extreme hot }
}

# header temperature
check::run header_temperature_replaced {
    set text [decks::set_temperature $header -40]
    expect lines [lsearch -all -inline -regexp [split $text \n] {^\.temp}] {{.temp -40}}
    expect vdd [lindex [split $text \n] end] {.param vdd=1.14}
}
check::run header_without_temperature {
    must_error { decks::set_temperature "* tt\n.param vdd=1.2" 125 }
}
check::run header_with_two_temperatures {
    must_error { decks::set_temperature "$header\n.temp 27" -40 }
}

# trim code in the ring-down deck
check::run code_replaced {
    set text [decks::set_code $bench 9]
    expect code [lsearch -all -inline -regexp [split $text \n] {^\.param code}] {{.param code=9}}
}
check::run code_out_of_range {
    must_error { decks::set_code $bench 32 }
}
check::run code_line_missing {
    must_error { decks::set_code "title\n.param aburst=0.2" 9 }
}

# bench body
set project [file join [pwd] build tests startup]
file mkdir [file join $project benches common]
decks::write_file [file join $project benches common clocks.sp] \
    "* clocks\n.include benches/common/logic.sp\nrphi phi_src phi 100"
decks::write_file [file join $project benches common logic.sp] \
    ".model dut d_cosim sim_args=\[\"\$ROOT/build/rtl/a.vvp\"\]"

check::run body_inlines_project_includes {
    set lines [split [decks::bench_body $bench $project] \n]
    expect clocks [lrange $lines 0 1] {{* benches/common/clocks.sp} {* clocks}}
    expect nested [lindex $lines 3] ".model dut d_cosim sim_args=\[\"$project/build/rtl/a.vvp\"\]"
    expect after [lindex $lines 4] {rphi phi_src phi 100}
    expect absolute [lindex $lines 5] {.include /abs/next.sp}
    expect root [lindex $lines end] ".model m d_cosim sim_args=\[\"$project/build/rtl/a.vvp\"\]"
    expect count [llength $lines] 10
}

check::run body_missing_include {
    must_error { decks::bench_body "title\n.include benches/none.sp" $project }
}

# printed figures and the code they give
check::run figures_parsed {
    set figures [decks::figures "code = 1.200000e+01\nt_done = 3.86e-06 targ= 3.86e-06\ncal_cycles = 107.1\nnote = high"]
    expect names [dict keys $figures] {code cal_cycles}
    expect code [decks::code $figures] 12
}
check::run code_not_whole {
    must_error { decks::code [dict create code 12.5] }
}
check::run code_too_large {
    must_error { decks::code [dict create code 40] }
}
check::run code_missing {
    must_error { decks::code [dict create cal_cycles 107.1] }
}

# ngspice logs
check::run log_stall_fails {
    must_error { decks::check_log "tran\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-06\nrun simulation(s) aborted" }
}
check::run log_clean_passes {
    decks::check_log "Circuit: ring-down\ncode = 1.2e+01\nNo. of Data Rows : 4400"
}

# the command outside signoff
check::run command_without_signoff_fails {
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    check::must_fail [file join $root scripts startup.tcl] --search benches/startup.sp \
        --window 0,4.9e-6 --ringdown benches/ringdown.sp --drift-window 0.75e-6,2.15e-6
}

check::finish
