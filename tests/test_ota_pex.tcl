# Tests of the finger merge behind the OTA's extracted netlist (scripts/ota_pex.tcl --merge)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
check::load_misses [file join $here misses.txt]

set script [file join $root scripts ota_pex.tcl]
set cases [file join $here cases pex]
set work [file join $root build tests ota_pex]
file mkdir $work

proc merged {name} {
    global script cases work
    set out [file join $work $name]
    exec tclsh $script --merge [file join $cases $name] $out 2>@1
    set channel [open $out r]
    set text [read $channel]
    close $channel
    return $text
}

proc must_fail {name} {
    global script cases work
    if {![catch {exec tclsh $script --merge [file join $cases $name] [file join $work $name] 2>@1} message]} {
        error "expected a failure, got '$message'"
    }
}

# the instance line of NAME, as a dict of its parameters with d g s b
proc instance {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $name} { continue }
        set result [dict create d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] b [lindex $words 4]]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set result $key $value }
        }
        return $result
    }
    error "no instance $name in the output"
}

proc value {text} {
    regexp {^([-+0-9.eE]+)([pu]?)$} $text -> mantissa unit
    return [expr {$mantissa * ($unit eq "p" ? 1e-12 : ($unit eq "u" ? 1e-6 : 1))}]
}

# within 1e-5 of the expected value, as the netlist prints six digits
proc expect_value {what text want} {
    check::near "$what over its expected value" [expr {[value $text] / $want}] 1.0 1e-5
}

# Three fingers of 4 um with unequal areas, one of them with source and drain the other
# way round. Sums by hand in the first finger's order: ad 1 + 7 + 2 = 10, as 3 + 5 + 4 = 12,
# pd 2 + 8 + 3 = 13, ps 4 + 6 + 5 = 15, and the width 12 um over ng = 3.
check::run merge_fingers {
    set x [instance [merged fingers.spice] X0]
    if {[dict get $x ng] != 3} { error "ng is [dict get $x ng], expected 3" }
    if {[dict exists $x m]} { error "the merged device has m" }
    if {[dict get $x d] ne "out" || [dict get $x s] ne "vdd"} { error "terminals moved: $x" }
    expect_value w [dict get $x w] 12e-6
    expect_value ad [dict get $x ad] 10e-12
    expect_value as [dict get $x as] 12e-12
    expect_value pd [dict get $x pd] 13e-6
    expect_value ps [dict get $x ps] 15e-6
}
check::run merge_keeps_other_gate_apart {
    set text [merged fingers.spice]
    set x [instance $text X3]
    if {[dict get $x ng] != 1} { error "X3 has ng [dict get $x ng], expected 1" }
    expect_value w [dict get $x w] 4e-6
    foreach gone {X1 X2} {
        if {![catch {instance $text $gone}]} { error "$gone was not merged" }
    }
}
check::run merge_keeps_capacitors {
    set text [merged fingers.spice]
    if {[string first "C0 out vdd 1.5f" $text] < 0} { error "C0 is gone" }
    if {[string first "X4 out vdd cap_cmim l=12u w=12u" $text] < 0} { error "X4 is gone" }
}
# The same fingers with the swapped one first: its drain vdd now takes 12 and the out
# side 10, so each net keeps the same area whichever finger comes first.
check::run merge_swapped_first {
    set x [instance [merged fingers_swapped_first.spice] X1]
    if {[dict get $x ng] != 3} { error "ng is [dict get $x ng], expected 3" }
    if {[dict get $x d] ne "vdd" || [dict get $x s] ne "out"} { error "terminals moved: $x" }
    expect_value ad [dict get $x ad] 12e-12
    expect_value as [dict get $x as] 10e-12
    expect_value pd [dict get $x pd] 15e-6
    expect_value ps [dict get $x ps] 13e-6
}
check::run merge_missing_file {
    must_fail no_such_netlist.spice
}
check::run merge_missing_area {
    must_fail no_area.spice
}
check::run merge_garbled_value {
    must_fail garbled_value.spice
}
check::run merge_two_cells {
    must_fail two_cells.spice
}

check::finish
