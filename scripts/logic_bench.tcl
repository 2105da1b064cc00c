#!/usr/bin/env tclsh
# Reset test and self-checking bench of the search logic, on the RTL and on the routed netlist
#   tclsh scripts/logic_bench.tcl --sections FOLDER [--reset 'SECTION:SLOT ...']

set here [file dirname [file normalize [info script]]]
source [file join $here lib search_ideal.tcl]
package require cmdline

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        error "[lindex $args 0] failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# one printed integer figure of a simulation log
proc figure {text name log} {
    if {![regexp -line "^$name = (-?\\d+)\$" $text -> value]} {
        error "no $name in $log"
    }
    return $value
}

proc main {argv} {
    set options {
        {sections.arg "" "folder of the sections' parameter files"}
        {reset.arg    "" "SECTION:SLOT pairs that take a second reset in that slot of the search"}
    }
    array set option [cmdline::getoptions argv $options "--sections FOLDER \[--reset LIST\]"]
    if {$option(sections) eq ""} { error "missing --sections" }

    set root [file dirname $::here]
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set; run this as a signoff command bench"
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder

    set netlist [file join $root build flow results ihp-sg13g2 cal_search base 6_final.v]
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    foreach path [list $netlist [file join $cells sg13g2_stdcell.v]] {
        if {![file exists $path]} { error "missing $path; run make flow first" }
    }
    set designs [dict create \
        rtl [list [file join $root rtl cal_search.sv]] \
        netlist [list $netlist [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]]
    set model [list [file join $root benches model clocks.sv] [file join $root model curlew_if.sv]]

    set sections [lsort [glob -nocomplain [file join $root $option(sections) *.txt]]]
    if {[llength $sections] == 0} { error "no section in $option(sections)" }
    set second_reset [dict create]
    foreach pair $option(reset) {
        lassign [split $pair :] name slot
        if {![string is integer -strict $slot]} { error "--reset takes SECTION:SLOT, not $pair" }
        dict set second_reset $name $slot
    }

    set unknown 0
    set failures 0
    dict for {design sources} $designs {
        # reset test; the kit's cell models hold timing checks that Icarus can't use, so
        # their warnings are kept in the compile log only
        set binary [file join $folder reset_$design.vvp]
        run [file join $folder reset_$design.compile.log] iverilog -g2012 -s reset_tb \
            -o $binary [file join $root benches logic reset_tb.sv] {*}$sources
        set log [file join $folder reset_$design.log]
        set text [run $log vvp -n $binary]
        set count [figure $text unknown_outputs $log]
        incr unknown $count
        incr failures [figure $text wrong_reset_outputs $log]
        puts "unknown_outputs_$design = $count"

        # search around each section
        set binary [file join $folder logic_$design.vvp]
        run [file join $folder logic_$design.compile.log] iverilog -g2012 -s logic_tb \
            -o $binary [file join $root benches logic logic_tb.sv] {*}$model {*}$sources
        foreach section $sections {
            set name [file rootname [file tail $section]]
            set runs [list $name -1]
            if {[dict exists $second_reset $name]} {
                lappend runs ${name}_reset [dict get $second_reset $name]
            }
            set ideal [search_ideal::code [search_ideal::read_params $section]]
            foreach {case slot} $runs {
                set log [file join $folder logic_${design}_$case.log]
                set text [run $log vvp -n $binary +curlew_if_params=$section +reset_at=$slot]
                set code [figure $text code $log]
                set failed [figure $text failures $log]
                if {![search_ideal::within $code $ideal]} {
                    puts "$design $case: code $code against the ideal $ideal"
                    incr failed
                }
                incr failures $failed
                puts "code_${design}_$case = $code"
                if {$design eq "rtl" && $slot < 0} {
                    puts "ideal_$case = $ideal"
                }
            }
        }
    }
    puts "unknown_outputs = $unknown"
    puts "failures = $failures"
}

if {[catch {main $argv} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}
