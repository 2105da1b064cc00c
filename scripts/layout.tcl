#!/usr/bin/env tclsh
# Draw the drawn blocks with Magic into build/layout, and the OTA's picture with --png
cd [file dirname [file dirname [file normalize [info script]]]]

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file exists $rc]} {
    puts stderr "missing the kit's Magic startup file $rc"
    exit 1
}

set out_dir [file normalize build/layout]
file mkdir $out_dir
set env(LAYOUT_DIR) $out_dir

# Magic exits 0 after most script errors, so the log is read as well
proc draw {cell} {
    global rc out_dir
    set gds $out_dir/$cell.gds
    file delete -force $gds
    set log $out_dir/$cell.magic.log
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file normalize layout/$cell.tcl] >& $log}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set failed $status
    foreach pattern {{problems occurred} {Error} {error while} {invalid command}} {
        if {[string first $pattern $text] >= 0} {
            puts stderr "magic: '$pattern' in $log"
            set failed 1
        }
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        puts stderr "magic wrote no $gds"
        set failed 1
    }
    if {$failed} {
        puts stderr [join [lrange [split $text \n] end-20 end] \n]
        exit 1
    }
    puts "wrote $gds"
}

draw ota
draw bias
draw trim_array
draw boot_switch

# Magic writes the bias block's rppd resistors without EXTBlock, which the kit's LVS needs
if {[catch {exec klayout -zz -r scripts/layout_extblock.py -rd gds=$out_dir/bias.gds 2>@1} message]} {
    puts stderr "klayout could not mark the resistors of $out_dir/bias.gds: $message"
    exit 1
}
puts $message

# picture for the docs: tclsh scripts/layout.tcl --png doc/ota_layout.png
if {[lindex $argv 0] eq "--png" && [llength $argv] == 2} {
    set png [lindex $argv 1]
    if {[catch {exec klayout -zz -r scripts/layout_png.py -rd gds=$out_dir/ota.gds -rd png=$png >@stdout 2>@stderr}]} {
        puts stderr "klayout could not draw $png"
        exit 1
    }
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh scripts/layout.tcl ?--png FILE?"
    exit 2
}
