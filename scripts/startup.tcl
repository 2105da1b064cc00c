#!/usr/bin/env tclsh
# Start-up search on the whole section at signoff's corner, and a ring-down at the other
# temperature extreme with the code that the search found
#   tclsh scripts/startup.tcl --search DECK --window FROM,TO [--ringdown DECK --drift-window FROM,TO]

set here [file dirname [file normalize [info script]]]
source [file join $here lib decks.tcl]
package require cmdline

proc window {text option} {
    set bounds [split $text ,]
    if {[llength $bounds] != 2 || ![string is double -strict [lindex $bounds 0]]
        || ![string is double -strict [lindex $bounds 1]]} {
        error "--$option takes FROM,TO in seconds"
    }
    return $bounds
}

# Q and frequency of both resonances from a run's wave file, by the ring-down measurement
proc ringdown {root folder bounds after} {
    set command [list tclsh [file join $root scripts ringdown.tcl] \
        --data [file join $folder wave.txt] --from [lindex $bounds 0] --to [lindex $bounds 1]]
    if {$after ne ""} { lappend command --after $after }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "ring-down measurement in $folder: $output"
    }
    return [decks::figures $output]
}

# The search logic writes its code to this file in the search folder one phie fall after
# done rises (benches/common/cal_search_cosim.sv). The drift ring-down starts from it, so it
# runs beside the search deck's own ring-down instead of after it.
set code_file search_code.txt
set watch ""

proc watch_code {path} {
    if {[file readable $path]
        && [regexp {^\s*(\d+)\s*\n} [decks::read_file $path] -> code]
        && $code <= 31} {
        start_drift $code
        return
    }
    set ::watch [after 1000 [list watch_code $path]]
}

proc start_drift {code} {
    set ::drift(code) $code
    set ::drift(channel) [decks::start $::drift(folder) [decks::assemble \
        [lindex [split $::drift(deck) \n] 0] $::drift(header) $::drift(netlist) \
        [decks::bench_body [decks::set_code $::drift(deck) $code] $::drift(root)]] drift_status]
}

proc stop_drift {} {
    if {![info exists ::drift(code)]} {
        return
    }
    if {![info exists ::drift_status]} {
        decks::stop $::drift(channel)
        vwait ::drift_status
    }
    unset ::drift(code) ::drift_status
}

proc main {argv} {
    set options {
        {search.arg       "" "deck of the search and its ring-down"}
        {window.arg       "" "ring-down window after done, FROM,TO (s)"}
        {ringdown.arg     "" "ring-down deck with a .param code line, for the drift"}
        {drift-window.arg "" "window of that ring-down, FROM,TO (s)"}
    }
    set usage "--search DECK --window FROM,TO \[--ringdown DECK --drift-window FROM,TO\]"
    array set option [cmdline::getoptions argv $options $usage]
    foreach name {search window} {
        if {$option($name) eq ""} { error "missing --$name" }
    }
    set search_window [window $option(window) window]
    if {($option(ringdown) eq "") != ($option(drift-window) eq "")} {
        error "--ringdown and --drift-window go together"
    }

    set root [file dirname $::here]
    set folder [decks::environment SIGNOFF_DIR]
    set header_path [decks::environment SIGNOFF_HEADER]
    set netlist_path [decks::environment SIGNOFF_NETLIST]
    set temperature [decks::environment SIGNOFF_TEMP]

    # drift ring-down deck at the other extreme, waiting for its code
    if {$option(ringdown) ne ""} {
        set drift_window [window $option(drift-window) drift-window]
        set ::drift(temperature) [decks::other_extreme $temperature]
        set header [decks::set_temperature [decks::read_file $header_path] $::drift(temperature)]
        set ::drift(header) [file join $folder drift_header.spice]
        decks::write_file $::drift(header) $header
        set ::drift(deck) [decks::read_file [file join $root $option(ringdown)]]
        set ::drift(folder) [file join $folder drift]
        set ::drift(netlist) $netlist_path
        set ::drift(root) $root
    }

    # search
    set search_deck [decks::read_file [file join $root $option(search)]]
    set search [file join $folder search]
    decks::start $search [decks::assemble \
        [lindex [split $search_deck \n] 0] $header_path $netlist_path \
        [decks::bench_body $search_deck $root]] search_status
    if {$option(ringdown) ne ""} {
        watch_code [file join $search $::code_file]
    }
    vwait ::search_status
    after cancel $::watch
    if {[catch {
        set printed [decks::figures [decks::result $search $::search_status]]
        set code [decks::code $printed]
    } message]} {
        stop_drift
        error $message
    }
    dict for {name value} $printed {
        puts "$name = $value"
    }
    dict for {name value} [ringdown $root $search $search_window v(done)] {
        puts "$name = $value"
    }

    if {$option(ringdown) eq ""} {
        return
    }

    # The code that the logic reported early must be the one the search deck printed.
    if {[info exists ::drift(code)] && $::drift(code) != $code} {
        puts stderr "startup: the logic reported code $::drift(code) and the search printed\
            $code, so the drift ring-down starts again"
        stop_drift
    }
    if {![info exists ::drift(code)]} {
        start_drift $code
    }
    if {![info exists ::drift_status]} {
        vwait ::drift_status
    }
    decks::result $::drift(folder) $::drift_status
    set measured [ringdown $root $::drift(folder) $drift_window ""]
    puts "drift_temp_c = $::drift(temperature)"
    puts "q_drift = [decks::figure $measured q]"
    puts "f0_drift_mhz = [decks::figure $measured f0_mhz]"
    puts "q_fs8_drift = [decks::figure $measured q_fs8]"
}

if {[catch {main $argv} message]} {
    if {[info exists ::drift(channel)] && ![info exists ::drift_status]} {
        decks::stop $::drift(channel)
    }
    puts stderr "startup: $message"
    exit 1
}
