# Tests of the ngspice runs behind the command benches, with a stand-in for ngspice

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $root scripts lib decks.tcl]
check::load_misses [file join $here misses.txt]

set env(PATH) "[file join $here cases decks]:$env(PATH)"
set folder [file join $root build tests decks]
file delete -force $folder

proc must_error {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error, got '$message'"
    }
    if {![regexp -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc expect {what value want} {
    if {$value ne $want} {
        error "$what is '$value', expected '$want'"
    }
}

proc deck {args} {
    return "test deck\n[join $args \n]\n.end\n"
}

check::run figures_from_stdout_only {
    set log [decks::run [file join $::folder clean] [deck \
        {* stdout: c_in_ota = 1.24e-13} \
        {* stderr: Note: Starting dynamic gmin stepping} \
        {* stderr: ota_offset = 9.9} \
        {* stdout: ota_offset = 2.04e-3}]]
    set figures [decks::figures $log]
    expect names [dict keys $figures] {c_in_ota ota_offset}
    expect offset [dict get $figures ota_offset] 2.04e-3
}

check::run notes_kept_apart {
    set run [file join $::folder notes]
    decks::run $run [deck {* stdout: q = 27.5} {* stderr: Warning: redefinition of .subckt ota, ignored}]
    expect log [string trim [decks::read_file [file join $run ngspice.log]]] {q = 27.5}
    expect notes [string trim [decks::read_file [file join $run ngspice.err]]] \
        {Warning: redefinition of .subckt ota, ignored}
}

check::run error_on_stderr_fails {
    must_error {
        decks::run [file join $::folder stderr_error] [deck {* stdout: q = 27.5} \
            {* stderr: Error: unknown subckt: xdut ota}]
    } {unknown subckt.*stderr_error}
}

check::run stall_on_stdout_fails {
    must_error {
        decks::run [file join $::folder stall] [deck {* stdout: q = 27.5} \
            {* stdout: doAnalyses: TRAN:  Timestep too small; time = 1.2e-06}]
    } {timestep too small}
}

check::run abort_on_stderr_fails {
    must_error {
        decks::run [file join $::folder abort] [deck {* stdout: q = 27.5} \
            {* stderr: run simulation(s) aborted}]
    } {aborted}
}

check::run exit_status_fails {
    must_error {
        decks::run [file join $::folder status] [deck {* stdout: q = 27.5} \
            {* stderr: ngspice stopped} {* exit: 1}]
    } {ngspice failed.*ngspice stopped}
}

check::run empty_run_gives_no_figure {
    set log [decks::run [file join $::folder empty] [deck {* stderr: Note: no output}]]
    must_error { decks::figure [decks::figures $log] q } {printed no q}
}

check::finish
