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

# search and drift ring-down with a stand-in ngspice
set runs [file join [pwd] build tests startup_runs]
file delete -force $runs
file mkdir $runs
set env(PATH) "[file join $here cases decks]:$env(PATH)"

# Slot waveform of two decaying resonances, at 3fs/8 and fs/8, sampled on the phie fall,
# with an optional done column that rises at a given time
proc ring_wave {path slots centre_a lower_a {done_at ""}} {
    set slot 35.05e-9
    set pi [expr {acos(-1)}]
    set channel [open $path w]
    puts $channel " time v(phie) v(outp) v(outn)[expr {$done_at ne "" ? " v(done)" : ""}]"
    for {set n 0} {$n < $slots} {incr n} {
        set value [expr {0.3 * pow($centre_a, $n / 4.0) * cos(3.0 * $pi / 4.0 * $n + 0.4)
            + 0.1 * pow($lower_a, $n / 4.0) * cos($pi / 4.0 * $n - 1.1)}]
        foreach {offset clock} [list 0.0 0.0 0.7e-9 1.2 [expr {$slot - 3.2e-9}] 1.2 \
                [expr {$slot - 3.0e-9}] 0.0] {
            set time [expr {$n * $slot + $offset}]
            set line [format "%.6e %.3f %.9f %.9f" $time $clock \
                [expr {0.55 + $value / 2.0}] [expr {0.55 - $value / 2.0}]]
            if {$done_at ne ""} {
                append line " [expr {$time < $done_at ? 0.0 : 1.2}]"
            }
            puts $channel $line
        }
    }
    close $channel
}

proc q_centre {a} { expr {1.5 * acos(-1) / -log($a)} }

ring_wave [file join $runs search_wave.txt] 110 0.8451 0.80 0.3e-6
ring_wave [file join $runs drift_wave.txt] 110 0.8600 0.80

decks::write_file [file join $runs header.spice] "* tt\n.temp 27\n.param vdd=1.2\n"
decks::write_file [file join $runs cells.spice] "* cells\n"
decks::write_file [file join $runs ringdown.sp] [join [list "ring-down stand-in" \
    ".param code=16" "* record: $runs/drift_codes.txt" "* sleep: 2000" \
    "* copy: $runs/drift_wave.txt wave.txt"] \n]

# A search deck that reports early_code through the logic's file, sleeps, and prints code
proc search_deck {name early_code code {status 0} {wave search_wave.txt}} {
    set lines [list "search stand-in" "* sleep: 200"]
    if {$early_code ne ""} {
        lappend lines "* write: search_code.txt $early_code"
    }
    lappend lines "* sleep: 2500" "* copy: [file join $::runs $wave] wave.txt" \
        "* stdout: cal_cycles = 107.06" "* stdout: code = $code" "* exit: $status"
    decks::write_file [file join $::runs $name.sp] [join $lines \n]
}

proc run_startup {name} {
    set ::env(SIGNOFF_DIR) [file join $::runs $name]
    set ::env(SIGNOFF_HEADER) [file join $::runs header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::runs cells.spice]
    set ::env(SIGNOFF_TEMP) 27
    file mkdir $::env(SIGNOFF_DIR)
    file delete -force [file join $::runs drift_codes.txt]
    set start [clock milliseconds]
    set status [catch {exec tclsh [file join $::root scripts startup.tcl] \
        --search [file join $::runs $name.sp] --window 0,3.8e-6 \
        --ringdown [file join $::runs ringdown.sp] --drift-window 0,3.8e-6 2>@1} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set codes {}
    if {[file exists [file join $::runs drift_codes.txt]]} {
        set codes [string trim [decks::read_file [file join $::runs drift_codes.txt]]]
    }
    list $status $output $seconds $codes
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

set root_saved [pwd]
cd $runs

check::run drift_beside_search {
    search_deck early 12 12
    lassign [run_startup early] status output seconds codes
    expect status $status 0
    expect codes $codes {code 12}
    expect code [printed $output code] 12
    check::near q [printed $output q] [q_centre 0.8451] 0.01
    check::near q_drift [printed $output q_drift] [q_centre 0.86] 0.01
    expect drift_temp [printed $output drift_temp_c] 125
    # 2.7 s of search and 2 s of drift end within about 3.5 s when they overlap
    if {$seconds > 4.2} {
        error "search and drift took $seconds s, so they did not overlap"
    }
}

check::run drift_restarted_on_other_code {
    search_deck other 12 13
    lassign [run_startup other] status output seconds codes
    expect status $status 0
    expect codes [split $codes \n] {{code 12} {code 13}}
    expect code [printed $output code] 13
    check::near q_drift [printed $output q_drift] [q_centre 0.86] 0.01
}

check::run drift_after_search_without_report {
    search_deck silent "" 9
    lassign [run_startup silent] status output seconds codes
    expect status $status 0
    expect codes $codes {code 9}
    check::near q_drift [printed $output q_drift] [q_centre 0.86] 0.01
}

check::run garbled_report_ignored {
    search_deck garbled 4x 9
    lassign [run_startup garbled] status output seconds codes
    expect status $status 0
    expect codes $codes {code 9}
}

check::run failed_search_fails {
    search_deck failed 12 12 1
    lassign [run_startup failed] status output seconds codes
    if {!$status} {
        error "a failed search deck passed: $output"
    }
    if {[regexp -line {^q_drift = } $output]} {
        error "a failed search still printed a drift Q"
    }
}

check::run failed_measurement_stops_drift {
    file copy -force [file join $::here cases measurements garbled.txt] [file join $::runs garbled_wave.txt]
    search_deck garbled_wave 12 12 0 garbled_wave.txt
    lassign [run_startup garbled_wave] status output seconds codes
    if {!$status} {
        error "a garbled search record passed: $output"
    }
    # the drift stand-in would copy its record 2 s after it started
    after 2500
    if {[file exists [file join $::runs garbled_wave drift wave.txt]]} {
        error "the drift ring-down ran on after the start-up command failed"
    }
}

check::run failed_drift_fails {
    search_deck broken_drift 12 12
    set saved [decks::read_file [file join $::runs ringdown.sp]]
    decks::write_file [file join $::runs ringdown.sp] "$saved\n* stderr: Error: unknown subckt"
    lassign [run_startup broken_drift] status output seconds codes
    decks::write_file [file join $::runs ringdown.sp] $saved
    if {!$status || ![regexp {unknown subckt} $output]} {
        error "a failed drift deck passed: $output"
    }
}

check::run code_report_in_logic {
    set work [file join $::runs logic]
    file mkdir $work
    cd $work
    file delete -force search_code.txt
    exec iverilog -g2012 -o tb.vvp [file join $::here cases startup code_report_tb.sv] \
        [file join $::root benches common cal_search_cosim.sv] [file join $::root rtl cal_search.sv]
    set output [exec vvp -n tb.vvp]
    cd $::runs
    if {![regexp {trim (\d+) file (\d+)} $output -> trim reported]} {
        error "the test bench says: $output"
    }
    expect reported $reported $trim
    if {$trim == 0 || $trim == 31} {
        error "the answer pattern gave code $trim, which tells nothing"
    }
}

cd $root_saved

check::finish
