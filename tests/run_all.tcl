#!/usr/bin/env tclsh
# Run every tests/test_*.tcl and add up their closing lines

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

set passed 0
set failed 0
set broken {}
foreach test [lsort [glob [file join $here test_*.tcl]]] {
    set name [file rootname [file tail $test]]
    puts "== $name"
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> p f]} {
        lappend broken $name
        incr failed
        continue
    }
    incr passed $p
    incr failed $f
    if {$status} { lappend broken $name }
}
puts "tests: $passed passed, $failed failed"
if {[llength $broken] > 0} {
    puts "failing test files (unlisted misses or crashes): $broken"
    exit 1
}
