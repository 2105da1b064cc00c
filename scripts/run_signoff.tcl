#!/usr/bin/env tclsh
# signoff run, whole, on each configuration in signoff/, then the pending list

cd [file dirname [file dirname [file normalize [info script]]]]

set configurations {}
foreach path [lsort [glob -nocomplain signoff/*.toml]] {
    if {![string match *.limits.toml $path]} { lappend configurations $path }
}
if {[llength $configurations] == 0} {
    puts stderr "no configuration in signoff/"
    exit 1
}

# bash's time counts the CPU of every simulation that signoff waited for
set failed 0
foreach path $configurations {
    puts "== signoff run $path"
    set timed {TIMEFORMAT="time of signoff run $1: %R s wall, %U s user, %S s system"; time signoff run "$1"}
    if {[catch {exec bash -c $timed timed $path >@stdout 2>@stdout}]} {
        set failed 1
    }
}

puts "== signoff/pending"
set channel [open signoff/pending r]
puts -nonewline [read $channel]
close $channel
exit $failed
