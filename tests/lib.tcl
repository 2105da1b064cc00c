# Small test harness: each case is a proc; listed misses are printed but do not fail the run

namespace eval check {
    variable passed 0
    variable failed 0
    variable misses {}
    variable failures {}
}

proc check::load_misses {path} {
    variable misses
    if {![file exists $path]} { return }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend misses [lindex $line 0]
    }
    close $channel
}

proc check::run {name body} {
    variable passed
    variable failed
    variable misses
    variable failures
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        if {$name in $misses} {
            puts "MISS $name: $message (listed in tests/misses.txt)"
        } else {
            puts "FAIL $name: $message"
            lappend failures $name
        }
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc check::near {what value expected tolerance} {
    if {![string is double -strict $value]} {
        error "$what is '$value', not a number"
    }
    if {abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

# Run a script and return its figures as a dict; a non-zero exit is an error
proc check::figures {script args} {
    set output [exec tclsh $script {*}$args 2>@1]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc check::must_fail {script args} {
    if {![catch {exec tclsh $script {*}$args 2>@1} output]} {
        error "expected a failure, got: $output"
    }
}

proc check::finish {} {
    variable passed
    variable failed
    variable failures
    puts "$passed passed, $failed failed"
    if {[llength $failures] > 0} {
        exit 1
    }
}
