#!/usr/bin/env tclsh
# Cascode booster loop margins: benches/booster_loops.sp on an OTA netlist broken at the booster inputs
#   tclsh scripts/booster_loops.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here lib decks.tcl]

namespace eval booster {}

# nets whose booster input gates move onto NET_loop
set booster::nets {np nn dp dn}

# Join continuation lines, so that every device is one line
proc booster::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} [string trimleft $line]] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The netlist with its ota subcircuit broken at every gate on the booster input nets. Each
# net gets a series source vbreak_NET and a shunt source ibreak_NET at the gate side.
proc booster::break_loops {text} {
    set result {}
    set inside 0
    set found 0
    set moved [dict create]
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "ota"} {
            set inside 1
            incr found
            lappend result $line
            continue
        }
        if {$inside && $first eq ".ends"} {
            foreach net $booster::nets {
                lappend result "vbreak_$net ${net}_loop $net dc 0 ac 0"
                lappend result "ibreak_$net 0 ${net}_loop dc 0 ac 0"
            }
            set inside 0
            lappend result $line
            continue
        }
        # a MOS device is a subcircuit call or an M card: name drain gate source bulk model
        if {$inside && [regexp {^[xXmM]} $first] && [llength $words] >= 6
                && [lsearch -exact $booster::nets [lindex $words 2]] >= 0} {
            set net [lindex $words 2]
            lset words 2 ${net}_loop
            dict incr moved $net
            lappend result [join $words " "]
            continue
        }
        lappend result $line
    }
    if {$found != 1} {
        error "expected one ota subcircuit in the netlist, found $found"
    }
    foreach net $booster::nets {
        if {![dict exists $moved $net]} {
            error "no device of the ota subcircuit has its gate on $net"
        }
    }
    return [list [join $result \n] $moved]
}

proc main {} {
    set root [file dirname $::here]
    set folder [decks::environment SIGNOFF_DIR]
    set header [decks::environment SIGNOFF_HEADER]
    set netlist [decks::environment SIGNOFF_NETLIST]

    lassign [booster::break_loops [decks::read_file $netlist]] broken moved
    set broken_path [file join $folder booster_netlist.spice]
    decks::write_file $broken_path $broken\n
    dict for {net count} $moved {
        puts "note: $count device(s) moved from $net to ${net}_loop"
    }

    set bench [decks::read_file [file join $root benches booster_loops.sp]]
    set title [lindex [split $bench \n] 0]
    set deck [decks::assemble $title $header $broken_path [decks::bench_body $bench $root]]
    set log [decks::run [file join $folder booster] $deck]
    set figures [decks::figures $log]
    foreach name {
        pm_nmos_differential_deg pm_nmos_common_deg pm_pmos_differential_deg pm_pmos_common_deg
        ugf_nmos_differential_mhz ugf_nmos_common_mhz ugf_pmos_differential_mhz ugf_pmos_common_mhz
        loop_gain_nmos_differential_db loop_gain_nmos_common_db
        loop_gain_pmos_differential_db loop_gain_pmos_common_db pm_booster_deg
    } {
        puts "$name = [format %.6g [decks::figure $figures $name]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "booster_loops: $message"
        exit 1
    }
}
