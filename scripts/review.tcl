#!/usr/bin/env tclsh
# Design-review runs outside sign-off; each run's output goes to build/review/
# and the results are copied into doc/design_review.rst by hand

cd [file dirname [file dirname [file normalize [info script]]]]
file mkdir build/review

set runs {
    {ringdown tt {code=8}}
    {ringdown tt {code=16}}
    {switch_ron ss_cold {}}
    {switch_ron ff_hot {}}
    {comparator ff_hot {}}
    {startup ss_cold {}}
}

set failed 0
foreach run $runs {
    lassign $run bench corner at
    set name [join [list $bench $corner {*}[split $at =]] _]
    set command [list signoff sim signoff/curlew_if.toml $bench --corner $corner]
    if {$at ne ""} { lappend command --at $at }
    puts "== $name"
    if {[catch {exec {*}$command 2>@1} output]} {
        set failed 1
    }
    set channel [open build/review/$name.txt w]
    puts $channel $output
    close $channel
    foreach line [split $output \n] {
        if {[string match "$bench *" $line] || [string match "row *" $line]} { puts $line }
    }
}
exit $failed
