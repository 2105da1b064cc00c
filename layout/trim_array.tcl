# Curlew-IF damping trim array layout, run in Magic with the kit's magicrc (scripts/layout.tcl)

# The 31 units stand in two rows above the switch band, on one metal5 sheet that is the
# shared bottom plate. Bit 4, 3 and 2 take whole columns placed in mirror pairs about the
# middle, and bit 1 sits diagonally across the two middle columns, so those four bits
# share the array's centre. Bit 0 is the unit next to it. A column of dummies closes each
# end, so every unit has a neighbour on both sides and one open side.
#
# Each column's top plate (TopMetal1) runs out of the array to TopVia1 on a metal5 island
# and down to a metal2 pin over its bit's bus, and each dummy's top plate drops onto the
# sheet. The buses sit between the array and the switches, which stand under the middle
# of the array and reach their buses through metal4 risers, so that no node wire is longer
# than its bit's spread. TopMetal1 needs 1.64 um of space, which sets the pitch.

source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_cell trim_array trim_array_cells

# switch band: {name w l fingers drain gate source bulk}
set bands {
    switches nmos {
        {xswitch0 0.3 0.13 1 node0 t0 sum vss} {xswitch1 0.3 0.13 1 node1 t1 sum vss}
        {xswitch2 0.5 0.13 1 node2 t2 sum vss} {xswitch3 1 0.13 1 node3 t3 sum vss}
        {xswitch4 2 0.13 1 node4 t4 sum vss}
    }
}

# unit array, top row first: the bit of each unit, or d for a dummy
set rows {
    {d 3 4 4 2 4 4 3 1 d 3 4 4 2 4 4 3 d}
    {d 3 4 4 2 4 4 3 0 1 3 4 4 2 4 4 3 d}
}
set unit 2.0
set pitch 3.28
set left 1.6
set column_count [llength [lindex $rows 0]]
set row_count [llength $rows]

# trunks for the ports, left to right, with their widths
set trunk_order {
    vss 1.2 sum 0.6 t0 0.3 t1 0.3 t2 0.3 t3 0.3 t4 0.3 plate 0.6
}
set ports {plate sum t0 t1 t2 t3 t4 vss}

set middle [expr {$left + ($column_count * $pitch - $pitch + $unit) / 2.0}]
place_band switches nmos [lindex $bands 2] [expr {$middle - 3.0}]

# A pin from a top plate strip at x, y down to metal2, with its vias below TopVia1 moved
# right by shift
proc pin {x y {shift 0}} {
    via via5 $x $y 0.31
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + $shift + 0.31}] [expr {$y + 0.31}]
    set x [expr {$x + $shift}]
    via via4 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via via3 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# A dummy's top plate onto the sheet
proc tie {x y} {
    via via5 $x $y 0.31
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
}

proc strip {x y0 y1} {
    rect metal6 [expr {$x - 0.82}] $y0 [expr {$x + 0.82}] $y1
}

# buses, then the rows, with the pins below and above them
# The buses stand 2 um apart, the longest nearest the array, to keep the nodes apart.
set buses {node4 node3 node2 node1 node0}
set bus_pitch 2.0
set bus_top [expr {$previous_top + 1.0 + $bus_pitch * ([llength $buses] - 1)}]
stack_tracks track_y array $buses $bus_top -$bus_pitch
set lower_pin [expr {$bus_top + 0.8}]
set sheet_bottom [expr {$lower_pin + 0.6}]
set row_bottom [expr {$sheet_bottom + 0.6}]
set row_top [expr {$row_bottom + ($row_count - 1) * $pitch + $unit}]
set sheet_top [expr {$row_top + 0.6}]
set upper_pin [expr {$sheet_top + 0.6}]
set sheet_right [expr {$left + ($column_count - 1) * $pitch + $unit + 0.6}]
rect metal5 [expr {$left - 0.6}] $sheet_bottom $sheet_right $sheet_top

# units, each centred on its place
set count {}
set dummies 0
for {set column 0} {$column < $column_count} {incr column} {
    for {set row 0} {$row < $row_count} {incr row} {
        set bit [lindex $rows end-$row $column]
        if {$bit eq "d"} {
            set name xdummy_[incr dummies]
        } else {
            dict incr count $bit 0
            set name xunit${bit}_[dict get $count $bit]
            dict incr count $bit
        }
        set cx [expr {$left + $column * $pitch + $unit / 2.0}]
        set cy [expr {$row_bottom + $row * $pitch + $unit / 2.0}]
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $unit l $unit
        select cell $name
        lassign [box values] x0 y0 x1 y1
        move to [on_grid [expr {$cx - ($x1 - $x0) / 2.0}]] [on_grid [expr {$cy - ($y1 - $y0) / 2.0}]]
        select clear
    }
}

# top plates of each column
# A column of one bit is one strip with its pin below. In a mixed column the lower unit
# leaves downward and the upper one upward, since only two rows are drawn, and the upper
# pin drops back to its bus on metal2 under the sheet.
set low_centre [expr {$row_bottom + $unit / 2.0}]
set high_centre [expr {$row_top - $unit / 2.0}]
for {set column 0} {$column < $column_count} {incr column} {
    set lower [lindex $rows end $column]
    set upper [lindex $rows 0 $column]
    set x [expr {$left + $column * $pitch + $unit / 2.0}]
    if {$lower eq $upper} {
        if {$lower eq "d"} {
            strip $x $low_centre $high_centre
            tie $x [expr {($low_centre + $high_centre) / 2.0}]
        } else {
            strip $x [expr {$lower_pin - 0.65}] $high_centre
            pin $x $lower_pin
            lappend connections [list array lower node$lower $x $lower_pin]
        }
        continue
    }
    if {$lower eq "d"} { error "column $column: a dummy below a unit has no way out" }
    strip $x [expr {$lower_pin - 0.65}] $low_centre
    pin $x $lower_pin
    lappend connections [list array lower node$lower $x $lower_pin]
    if {$upper eq "d"} {
        set y [expr {$sheet_top + 0.31}]
        strip $x $high_centre [expr {$y + 0.65}]
        tie $x $y
    } else {
        strip $x $high_centre [expr {$upper_pin + 0.65}]
        pin $x $upper_pin 0.65
        lappend connections [list array lower node$upper [expr {$x + 0.65}] $upper_pin]
    }
}
set band_right [expr {max($band_right, $sheet_right)}]

# switch drains up to their buses
foreach connection $connections {
    lassign $connection band kind net x
    if {$band ne "switches" || $kind ne "strip" || $net ni $buses} { continue }
    lappend connections [list switches riser $net $x 0] [list array riser $net $x 0]
    rect metal4 [expr {$x - 0.15}] [expr {[dict get $track_y switches $net] - 0.15}] \
        [expr {$x + 0.15}] [expr {[dict get $track_y array $net] + 0.15}]
}

set channel_right [place_trunks $trunk_order [expr {$band_right + 2.0}]]
run_tracks

# bottom plate sheet to its trunk
set y [expr {($row_bottom + $row_top) / 2.0}]
set tx [dict get $trunk_x plate]
rect metal5 [expr {$sheet_right - 0.5}] [expr {$y - 0.3}] [expr {$tx + 0.3}] [expr {$y + 0.3}]
via via4 $tx $y
span plate $y

draw_trunks $ports
finish_cell ../trim_array.gds
