# Bench decks assembled around signoff's corner header and cell netlist, and their ngspice runs

package require Tcl 8.6

namespace eval decks {}

proc decks::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A variable that signoff sets for a command bench
proc decks::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this as a signoff command bench"
    }
    return $::env($name)
}

proc decks::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The temperature extreme away from a corner's own: -40 C after a hot corner, 125 C after
# a cold or typical one
proc decks::other_extreme {temperature} {
    if {![string is double -strict $temperature]} {
        error "temperature '$temperature' is not a number"
    }
    if {$temperature > 76.0} {
        return -40
    }
    return 125
}

# Replace the one line of a deck that starts with a given keyword and return the new text.
# Exactly one such line must be there, so that a changed header or bench is never run as it is.
proc decks::replace_line {text pattern replacement what} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        error "expected one $what line, found [llength $found]"
    }
    lset lines [lindex $found 0] $replacement
    return [join $lines \n]
}

proc decks::set_temperature {header temperature} {
    replace_line $header {^\s*\.temp\s} ".temp $temperature" ".temp"
}

proc decks::set_code {bench code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code '$code' is not a 5-bit code"
    }
    replace_line $bench {^\s*\.param\s+code\s*=} ".param code=$code" ".param code"
}

# A bench deck less its title line, with the project's own .include files written in place
# and $ROOT filled in, as signoff does for a plain deck. The kit's includes (absolute paths)
# stay as they are.
proc decks::bench_body {text root} {
    join [inline [lrange [split $text \n] 1 end] $root 0] \n
}

proc decks::inline {lines root depth} {
    if {$depth > 8} {
        error "includes nested deeper than 8 levels"
    }
    set body {}
    foreach line $lines {
        if {[regexp {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
            && [file pathtype $path] eq "relative"} {
            set included [split [string trimright [read_file [file join $root $path]]] \n]
            lappend body "* $path" {*}[inline $included $root [expr {$depth + 1}]]
            continue
        }
        lappend body [string map [list {$ROOT} $root] $line]
    }
    return $body
}

proc decks::assemble {title header_path netlist_path body} {
    return "$title\n.include $header_path\n.include $netlist_path\n$body\n"
}

# Figures that a run printed as "name = number", in order; a name printed twice keeps its last value
proc decks::figures {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc decks::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the run printed no $name"
    }
    return [dict get $figures $name]
}

# Trim code from the five trim bits that a run printed
proc decks::code {figures} {
    set code [figure $figures code]
    set rounded [expr {round($code)}]
    if {abs($code - $rounded) > 1e-6 || $rounded < 0 || $rounded > 31} {
        error "printed code '$code' is not a 5-bit code"
    }
    return $rounded
}

# Messages with which ngspice gives up on a run, though it may still exit with 0
proc decks::check_log {log} {
    foreach pattern {
        {timestep too small}
        {simulation\(s\) aborted}
        {^\s*Error}
        {could not find a valid modelname}
    } {
        if {[regexp -line -nocase "^.*(?:$pattern).*\$" $log line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# Run one deck in its own folder and return what it printed on stdout. ngspice's notes on
# stderr go to ngspice.err, because at ff_hot a solver note once landed inside a printed figure
# line when both streams shared one file. Both files are checked for errors.
proc decks::run {folder deck} {
    file mkdir $folder
    write_file [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > ngspice.log 2> ngspice.err}]
    cd $here
    return [result $folder $status]
}

# What a finished run printed on stdout, once both its files are clear of errors and its
# exit status is 0
proc decks::result {folder status} {
    set log [read_file [file join $folder ngspice.log]]
    set notes [read_file [file join $folder ngspice.err]]
    foreach text [list $log $notes] {
        if {[catch {check_log $text} message]} {
            error "$message, in $folder"
        }
    }
    if {$status} {
        set last [lindex [split [string trim "$log\n$notes"] \n] end]
        error "ngspice failed in $folder: $last"
    }
    return $log
}

# Start one deck in its own folder in the background, with the same files as decks::run.
# Once ngspice ends, the global variable status_variable is set to its exit status, so the
# caller waits with vwait and then reads the run with decks::result.
proc decks::start {folder deck status_variable} {
    file mkdir $folder
    write_file [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b deck.sp 2> ngspice.err" r]
    cd $here
    set log [open [file join $folder ngspice.log] w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $channel readable [list decks::copy_output $channel $log $status_variable]
    return $channel
}

proc decks::copy_output {channel log status_variable} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set ::$status_variable $status
}

# Kill a started run; its status variable is still set once the pipe closes
proc decks::stop {channel} {
    foreach process [pid $channel] {
        catch {exec kill $process}
    }
}
