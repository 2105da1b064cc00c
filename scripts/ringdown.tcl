#!/usr/bin/env tclsh
# Section Q and centre frequency from a ring-down, on the output samples at phie fall
#   tclsh scripts/ringdown.tcl --data FILE --from SECONDS --to SECONDS [--after VECTOR]
# With --after, the window opens two slots after VECTOR first rises through its mid-level,
# if that is later than --from.

source [file join [file dirname [info script]] lib samples.tcl]
package require cmdline

proc main {argv} {
    set options {
        {data.arg   "" "wrdata file with v(phie), v(outp) and v(outn)"}
        {from.arg   "" "start of the ring-down window (s)"}
        {to.arg     "" "end of the ring-down window (s)"}
        {after.arg  "" "vector whose first rise opens the window"}
    }
    set usage "--data FILE --from SECONDS --to SECONDS"
    array set option [cmdline::getoptions argv $options $usage]
    foreach name {data from to} {
        if {$option($name) eq ""} { error "missing --$name" }
    }
    foreach name {from to} {
        if {![string is double -strict $option($name)]} { error "--$name is not a number" }
    }

    set vectors {time v(phie) v(outp) v(outn)}
    if {$option(after) ne ""} { lappend vectors $option(after) }
    set wave [samples::read_wrdata $option(data) $vectors]
    set times [dict get $wave time]
    lassign [samples::slot_instants $wave $option(from) $option(to) $option(after)] instants rate
    set output [samples::difference \
        [samples::values_at $times [dict get $wave v(outp)] $instants] \
        [samples::values_at $times [dict get $wave v(outn)] $instants]]

    set centre {}
    set lower {}
    foreach mode [samples::ringdown_modes $output $rate] {
        if {[lindex $mode 0] > $rate / 4.0} {
            set centre $mode
        } else {
            set lower $mode
        }
    }
    if {$centre eq "" || $lower eq ""} {
        error "the ring-down does not show both resonances"
    }

    puts [format "q = %.4f" [lindex $centre 1]]
    puts [format "f0_mhz = %.5f" [expr {[lindex $centre 0] / 1e6}]]
    puts [format "q_fs8 = %.4f" [lindex $lower 1]]
    puts [format "ringdown_samples = %d" [llength $output]]
}

if {[catch {main $argv} message]} {
    puts stderr "ringdown: $message"
    exit 1
}
