#!/usr/bin/env tclsh
# Draw the OTA with Magic and write build/layout/ota.gds, and its picture with --png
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
file delete -force $out_dir/ota.gds
set env(LAYOUT_DIR) $out_dir
set log $out_dir/magic.log

# Magic exits 0 after most script errors, so the log is read as well
set status [catch {exec magic -dnull -noconsole -rcfile $rc [file normalize layout/ota.tcl] >& $log}]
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
if {![file exists $out_dir/ota.gds] || [file size $out_dir/ota.gds] == 0} {
    puts stderr "magic wrote no $out_dir/ota.gds"
    set failed 1
}
if {$failed} {
    puts stderr [join [lrange [split $text \n] end-20 end] \n]
    exit 1
}
puts "wrote $out_dir/ota.gds"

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
