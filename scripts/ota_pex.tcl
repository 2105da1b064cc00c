#!/usr/bin/env tclsh
# Capacitance-only extraction of the drawn OTA, with the fingers of each device merged
#   tclsh scripts/ota_pex.tcl                     extract build/layout/ota.mag
#   tclsh scripts/ota_pex.tcl --merge IN OUT      merge the fingers of a flat netlist
#
# Magic extracts every gate finger as a device of its own, 331 in all against the
# schematic's 66. The section's decks spend most of their time in the transistor models,
# so the fingers of one device are merged back into one instance, written as the
# schematic writes it: the total width with ng set to the number of fingers. Fingers are
# merged when they have the same model, gate, bulk, width and length and the same pair of
# source and drain nets, in either order. The merged instance takes the sums of their
# junction areas and perimeters, which the kit's model reads as the device's totals when
# they are given. The kit's mismatch then draws as for the schematic's device of that total
# width, where m would draw the width and length deviations once for all the fingers.
# Every capacitance that Magic extracted is kept.

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    if {![file exists $path]} { error "missing $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Magic's ngspice netlist joins long lines with '+'
proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc number {text} {
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa unit]
        || ![string is double -strict $mantissa]} {
        error "unreadable value '$text'"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $unit]
    return [expr {$mantissa * $scale}]
}

# MOS instance: X d g s b model name=value ...
proc mos_fields {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} { error "short device line '$line'" }
    lassign $words name d g s b model
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter '$word' in '$line'"
        }
        dict set values [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} { error "no $key in '$line'" }
    }
    foreach key {m ng} {
        if {[dict exists $values $key]} { error "device already has $key in '$line'" }
    }
    return [list $name $d $g $s $b $model $values]
}

proc merge {text} {
    set lines [logical_lines $text]
    set subckts 0
    set groups [dict create]
    set order {}
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s} $line]} { incr subckts }
        if {[regexp {^X\S*\s.*\s(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos)\s} $line]} {
            lassign [mos_fields $line] name d g s b model values
            set pair [lsort [list $d $s]]
            set key [list $model $g $b {*}$pair [number [dict get $values w]] [number [dict get $values l]]]
            if {[dict exists $groups $key]} {
                set first [dict get $groups $key]
                set swapped [expr {$d ne [lindex $first 1]}]
            } else {
                set swapped 0
                dict set groups $key [list $name $d $g $s $b $model $values 0 0 0 0 0]
                lappend order $key
                lappend out [list device $key]
            }
            set sums [lrange [dict get $groups $key] 7 end]
            lassign $sums count ad as pd ps
            if {$swapped} {
                set ad [expr {$ad + [number [dict get $values as]]}]
                set as [expr {$as + [number [dict get $values ad]]}]
                set pd [expr {$pd + [number [dict get $values ps]]}]
                set ps [expr {$ps + [number [dict get $values pd]]}]
            } else {
                set ad [expr {$ad + [number [dict get $values ad]]}]
                set as [expr {$as + [number [dict get $values as]]}]
                set pd [expr {$pd + [number [dict get $values pd]]}]
                set ps [expr {$ps + [number [dict get $values ps]]}]
            }
            incr count
            dict set groups $key [list {*}[lrange [dict get $groups $key] 0 6] $count $ad $as $pd $ps]
        } elseif {[regexp {^X\S*\s.*\ssg13_(lv|hv)_} $line]} {
            error "unknown MOS line '$line'"
        } else {
            lappend out [list line $line]
        }
    }
    if {$subckts != 1} { error "expected one subcircuit, found $subckts" }
    if {[llength $order] == 0} { error "no MOS device in the netlist" }

    set result {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        lassign [dict get $groups $value] name d g s b model values count ad as pd ps
        set w [expr {[number [dict get $values w]] * $count}]
        set l [dict get $values l]
        set extra {}
        dict for {k v} $values {
            if {$k ni {w l ad as pd ps}} { lappend extra "$k=$v" }
        }
        lappend result [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu%s" \
            $name $d $g $s $b $model [expr {$w * 1e6}] $l $count \
            [expr {$ad * 1e12}] [expr {$as * 1e12}] [expr {$pd * 1e6}] [expr {$ps * 1e6}] \
            [expr {[llength $extra] ? " [join $extra]" : ""}]]
    }
    return [join $result \n]
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc extract {root} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} { error "missing the kit's Magic startup file $rc" }
    set dir [file join $root build layout]
    if {![file exists [file join $dir ota.mag]]} { error "missing $dir/ota.mag; run scripts/layout.tcl first" }
    set work [file join $dir pex]
    file delete -force $work
    file mkdir $work
    foreach mag [glob -directory $dir *.mag] { file copy $mag $work }

    # flat, so that every finger is a device of the top cell, and unmerged, for the merge below
    write_file [file join $work extract.tcl] [join {
        "load ota -silent"
        "flatten ota_flat"
        "load ota_flat"
        "select top cell"
        "extract path ."
        "extract all"
        "ext2spice lvs"
        "ext2spice cthresh 0"
        "ext2spice merge none"
        "ext2spice subcircuit top on"
        "ext2spice -f ngspice -o ota_flat.spice"
        "quit -noprompt"
    } \n]
    set log [file join $work magic.log]
    set status [catch {exec sh -c "cd '$work' && magic -dnull -noconsole -rcfile '$rc' extract.tcl" >& $log}]
    set text [read_file $log]
    foreach pattern {{Error} {error while} {invalid command}} {
        if {[string first $pattern $text] >= 0} { error "magic: '$pattern' in $log" }
    }
    set flat [file join $work ota_flat.spice]
    if {$status || ![file exists $flat]} { error "magic wrote no $flat (see $log)" }

    set merged [merge [read_file $flat]]
    # the top cell's name as the schematic has it
    set merged [regsub -line {^\.subckt ota_flat } $merged {.subckt ota }]
    if {![regexp -line {^\.subckt ota } $merged]} { error "no subcircuit ota_flat in $flat" }
    set out [file join $dir ota_pex.spice]
    write_file $out "* Generated by scripts/ota_pex.tcl from Magic's flat extraction of build/layout/ota.mag;\n* not committed.\n$merged"
    puts "wrote $out"
}

if {[lindex $argv 0] eq "--merge"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/ota_pex.tcl --merge IN OUT"
        exit 2
    }
    if {[catch {write_file [lindex $argv 2] [merge [read_file [lindex $argv 1]]]} message]} {
        puts stderr "ota_pex: $message"
        exit 1
    }
} elseif {[llength $argv] == 0} {
    if {[catch {extract $root} message]} {
        puts stderr "ota_pex: $message"
        exit 1
    }
} else {
    puts stderr "usage: tclsh scripts/ota_pex.tcl ?--merge IN OUT?"
    exit 2
}
