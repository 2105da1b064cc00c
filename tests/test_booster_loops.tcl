# Tests of the booster deck's loop break on small OTA netlists

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
check::load_misses [file join $here misses.txt]
set cases [file join $here cases booster]
source [file join $root scripts booster_loops.tcl]

proc device_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    error "no line for $name"
}

check::run gates_move_to_the_loop_nets {
    lassign [booster::break_loops [decks::read_file $cases/ota_small.spice]] text moved
    foreach {name gate} {xbnip np_loop xbnin nn_loop xbpip dp_loop xbpin dn_loop xbpin_2 dn_loop} {
        set found [lindex [device_line $text $name] 2]
        if {$found ne $gate} { error "$name has its gate on $found, expected $gate" }
    }
    check::near "devices moved from dn" [dict get $moved dn] 2 0
    check::near "devices moved from np" [dict get $moved np] 1 0
}

check::run sources_and_other_terminals_stay {
    lassign [booster::break_loops [decks::read_file $cases/ota_small.spice]] text moved
    set cascode [device_line $text xcnp]
    if {[lindex $cascode 3] ne "np"} { error "the cascode source left np: $cascode" }
    if {[lindex [device_line $text xkeep] 2] ne "np"} { error "a gate outside the ota subcircuit moved" }
    if {[lindex [device_line $text vbreak_np] 1] ne "np_loop" || [lindex [device_line $text vbreak_np] 2] ne "np"} {
        error "vbreak_np does not sit between np_loop and np"
    }
    if {[lindex [device_line $text ibreak_dn] 2] ne "dn_loop"} { error "ibreak_dn does not drive dn_loop" }
}

check::run missing_input_net_fails {
    if {![catch {booster::break_loops [decks::read_file $cases/ota_no_dn.spice]} message]} {
        error "a netlist without a gate on dn was accepted"
    }
    if {![string match *dn* $message]} { error "unexpected message: $message" }
}

check::run missing_subcircuit_fails {
    if {![catch {booster::break_loops "* empty\n.subckt bias a b\n.ends bias\n"}]} {
        error "a netlist without an ota subcircuit was accepted"
    }
}

check::run missing_file_fails {
    if {![catch {decks::read_file $cases/none.spice}]} { error "a missing netlist was read" }
}

check::finish
