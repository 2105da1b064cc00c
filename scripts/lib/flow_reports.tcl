# Readers of the flow's reports: detailed-route DRC, our OpenSTA report, netlists and Liberty.
# Every reader stops with an error on a missing file or a line that it can't place.

namespace eval flow_reports {}

proc flow_reports::read_text {path what} {
    if {![file readable $path]} {
        error "missing $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# TritonRoute's DRC report: three lines for each violation, an empty file for none
proc flow_reports::drc_violations {path} {
    set count 0
    set field 0
    set number 0
    foreach line [split [read_text $path "DRC report"] \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        set pattern [lindex {{^\s*violation type:\s*\S} {^\s*srcs:} {^\s*bbox = \(.*\) on Layer \S+}} $field]
        if {![regexp $pattern $line]} {
            error "DRC report $path, line $number not understood: $line"
        }
        if {$field == 2} {
            incr count
            set field 0
        } else {
            incr field
        }
    }
    if {$field != 0} {
        error "DRC report $path ends inside a violation"
    }
    return $count
}

# Worst slack of each section "== timing CORNER max|min", as a dict CORNER -> max|min -> ns
proc flow_reports::timing {path} {
    set result [dict create]
    set section ""
    set number 0
    foreach line [split [read_text $path "timing report"] \n] {
        incr number
        if {[regexp {^== timing (\S+) (max|min)$} $line -> corner delay]} {
            set section [list $corner $delay]
            if {[dict exists $result {*}$section]} {
                error "timing report $path repeats section $section"
            }
            continue
        }
        if {[string match "== *" $line]} {
            set section ""
            continue
        }
        if {$section eq ""} { continue }
        if {[string match "*No paths found*" $line]} {
            error "timing report $path: no path in section $section"
        }
        if {[regexp {slack} $line]} {
            if {![regexp {^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
                error "timing report $path, line $number not understood: $line"
            }
            if {($verdict eq "MET") != ($slack >= 0)} {
                error "timing report $path, line $number: slack $slack marked $verdict"
            }
            if {![dict exists $result {*}$section] || $slack < [dict get $result {*}$section]} {
                dict set result {*}$section $slack
            }
        }
    }
    return $result
}

# Worst of setup and hold at one corner
proc flow_reports::worst_slack {timing corner} {
    foreach delay {max min} {
        if {![dict exists $timing $corner $delay]} {
            error "no $delay slack at corner $corner"
        }
    }
    return [expr {min([dict get $timing $corner max], [dict get $timing $corner min])}]
}

# Unrouted signal nets from the summary line, checked against the nets listed
proc flow_reports::unrouted_nets {path} {
    set text [read_text $path "routing report"]
    if {![regexp -line {^routed nets (\d+) unrouted nets (\d+)$} $text -> routed unrouted]} {
        error "routing report $path has no summary line"
    }
    if {$routed == 0} {
        error "routing report $path counts no routed net"
    }
    set listed [llength [regexp -all -inline -line {^unrouted \S+$} $text]]
    if {$listed != $unrouted} {
        error "routing report $path lists $listed unrouted nets and counts $unrouted"
    }
    return $unrouted
}

# Cells of a Liberty file that hold a latch, clock gates included
proc flow_reports::latch_cells {path} {
    set cells {}
    set cell ""
    foreach line [split [read_text $path Liberty] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([\w]+)"?\s*\)} $line -> name]} {
            set cell $name
        } elseif {$cell ne "" && [regexp {^\s*(latch\s*\(|clock_gating_integrated_cell)} $line]} {
            lappend cells $cell
            set cell ""
        }
    }
    if {[llength $cells] == 0} {
        error "Liberty $path has no latch cell, so a latch count could not be trusted"
    }
    return $cells
}

# Instances of each cell type in a flat gate-level netlist
proc flow_reports::cell_counts {path} {
    set text [read_text $path netlist]
    if {![regexp -line {^\s*module\s+\w+} $text] || ![regexp -line {^\s*endmodule} $text]} {
        error "netlist $path holds no whole module"
    }
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_$\\][^\s(]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(} $line -> type name]
            && $type ni {module function task}} {
            dict incr counts $type
        }
    }
    if {[dict size $counts] == 0} {
        error "netlist $path has no instance"
    }
    return $counts
}

# Latch instances: mapped latch cells and any generic latch that Yosys left unmapped
proc flow_reports::latches {counts latch_cells} {
    set total 0
    dict for {type count} $counts {
        if {$type in $latch_cells || [regexp {^\\?\$(_DLATCH|_SR_|dlatch|_DLATCHSR)} $type]} {
            incr total $count
        }
    }
    return $total
}
