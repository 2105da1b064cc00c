#!/usr/bin/env tclsh
# Start-up search on the whole section at signoff's corner, then a ring-down at the other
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

    # search
    set search_deck [decks::read_file [file join $root $option(search)]]
    set search [file join $folder search]
    set log [decks::run $search [decks::assemble \
        [lindex [split $search_deck \n] 0] $header_path $netlist_path \
        [decks::bench_body $search_deck $root]]]
    set printed [decks::figures $log]
    set code [decks::code $printed]
    dict for {name value} $printed {
        puts "$name = $value"
    }
    dict for {name value} [ringdown $root $search $search_window v(done)] {
        puts "$name = $value"
    }

    if {$option(ringdown) eq ""} {
        return
    }

    # ring-down at the other extreme, with the code found
    set drift_window [window $option(drift-window) drift-window]
    set drift_temperature [decks::other_extreme $temperature]
    set header [decks::set_temperature [decks::read_file $header_path] $drift_temperature]
    set drift_header [file join $folder drift_header.spice]
    decks::write_file $drift_header $header
    set ringdown_deck [decks::read_file [file join $root $option(ringdown)]]
    set drift [file join $folder drift]
    decks::run $drift [decks::assemble \
        [lindex [split $ringdown_deck \n] 0] $drift_header $netlist_path \
        [decks::bench_body [decks::set_code $ringdown_deck $code] $root]]
    set measured [ringdown $root $drift $drift_window ""]
    puts "drift_temp_c = $drift_temperature"
    puts "q_drift = [decks::figure $measured q]"
    puts "f0_drift_mhz = [decks::figure $measured f0_mhz]"
    puts "q_fs8_drift = [decks::figure $measured q_fs8]"
}

if {[catch {main $argv} message]} {
    puts stderr "startup: $message"
    exit 1
}
