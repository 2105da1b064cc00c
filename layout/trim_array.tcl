# Curlew-IF damping trim array layout, run in Magic with the kit's magicrc (scripts/layout.tcl)

# The 31 units stand in two rows on one metal5 sheet that is the shared bottom plate. Every
# column holds one bit, and its TopMetal1 strip joins the column's units and leaves the
# sheet downward to a pin. Bits 4, 3 and 2 take whole columns in groups mirrored about the
# middle, bit 1 the lower row of the two middle columns and bit 0 the lower row of the
# column left of them, with a dummy column in its mirror place. Dummies stand above bits 1
# and 0 and close both ends, and every dummy's top plate drops onto the sheet.
#
# A vss strip on TopMetal1 stands between every two columns of different bits. Without it
# a strip couples to its neighbour, so an off bit reaches the summing plate through any
# neighbour that is on and the small bits look larger than they are. The shields drop to
# the vss line on metal4.
#
# Each group of columns has its own switch piece under its middle, and its node runs
# straight down on metal4 without crossing another bit. The gate contacts are below the
# switches, so the drains go up to the nodes and the sources down to the sum line. The two
# halves of bits 2 to 4 are joined by metal4 ties over the array, innermost lowest, and a
# vss line between every two ties ends on the shields outside the lower tie's groups.

source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_cell trim_array trim_array_cells

# columns left to right as {lower upper}, d for a dummy, s for a shield
set slots {
    {d d} {4 4} {4 4} {4 4} {4 4} s {3 3} {3 3} s {2 2} s {0 d} s {1 d} {1 d} s {d d} s
    {2 2} s {3 3} {3 3} s {4 4} {4 4} {4 4} {4 4} {d d}
}

# The units are under the generator's 2 um minimum (the rules allow 1.14 um), so that one
# step with its wiring is about 6.45 fF and every trim row holds at every corner.
set unit 1.96
set pitch 3.28
set left 1.6
set switch_width_per_unit 0.15

# trunks for the ports, left to right, with their widths
set trunk_order {
    vss 1.2 sum 0.6 t0 0.3 t1 0.3 t2 0.3 t3 0.3 t4 0.3 plate 0.6
}
set ports {plate sum t0 t1 t2 t3 t4 vss}

# groups of like columns, each with its switch piece
set groups {}
set slot_count [llength $slots]
for {set slot 0} {$slot < $slot_count} {incr slot} {
    set column [lindex $slots $slot]
    set x [expr {$left + $slot * $pitch + $unit / 2.0}]
    if {$column eq "s"} { continue }
    set bit [lindex $column 0]
    if {$bit eq "d"} { continue }
    set units [expr {[lindex $column 1] eq "d" ? 1 : 2}]
    if {[llength $groups] > 0 && [lindex $groups end 0] eq $bit && [lindex $groups end 3] == $slot - 1} {
        lassign [lindex $groups end] bit columns count
        set groups [lreplace $groups end end [list $bit [concat $columns $x] [expr {$count + $units}] $slot]]
    } else {
        lappend groups [list $bit $x $units $slot]
    }
}

# ties for the bits in two halves: {outer shield, inner column, x of both inner columns}
set ties {}
foreach group $groups {
    lassign $group bit columns count last
    if {[dict exists $ties $bit]} {
        dict lappend ties $bit [lindex $columns 0]
    } else {
        dict set ties $bit [list [expr {$last - [llength $columns]}] $last [lindex $columns end]]
    }
}
foreach bit [dict keys $ties] {
    if {[llength [dict get $ties $bit]] < 4} { dict unset ties $bit }
}

# lines below the switches, bottom to top
set sum_y 0.8
set vss_y [expr {$sum_y + 1.6}]
foreach net {t0 t1 t2 t3 t4} index {0 1 2 3 4} {
    set line_y($net) [expr {$vss_y + 1.2 + 0.56 * $index}]
}
set line_y(sum) $sum_y
set line_y(vss) $vss_y
set contact_y [expr {$line_y(t4) + 1.0}]
set line_left {}
proc reach {net x} {
    global line_left
    if {![dict exists $line_left $net] || $x < [dict get $line_left $net]} {
        dict set line_left $net $x
    }
}

# A switch piece with its drain at x, gate contact below the diffusion
# The generator puts the gate contact's centre 0.15 um above the cell's lower edge. Under
# 0.3 um the contacts are dog-boned and stand 0.03 um further out.
proc place_switch {name w bit x} {
    global contact_y line_y
    set gap [expr {$w < 0.3 ? 0.32 : 0.22}]
    set offset [expr {$w < 0.3 ? 0.285 : 0.255}]
    set centre [expr {$x + $offset}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf 1 guard 0 \
        topc 0 botc 1 viagate 0 conn_gates 1 doports 0 gate_to_polycont $gap
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [on_grid [expr {$centre - ($x1 - $x0) / 2.0}]] [on_grid [expr {$contact_y - 0.15}]]
    select clear
    set bottom [expr {$contact_y + $gap}]
    set top [expr {$bottom + max($w, 0.3)}]
    set source [expr {$centre + $offset}]

    # metal1 of small contacts drawn on, the drain's upward and the source's outward
    if {$w < 0.5} {
        rect metal1 [expr {$x - 0.15}] [expr {$top - 0.1}] [expr {$x + 0.15}] [expr {$top + 0.25}]
        rect metal1 [expr {$source - 0.15}] [expr {$bottom + 0.07}] [expr {$source + 0.5}] [expr {$bottom + 0.37}]
    }

    # gate down to its line
    set ty $line_y(t$bit)
    set gx [expr {$centre - 0.3}]
    rect metal1 [expr {$gx - 0.13}] [expr {$ty - 0.15}] [expr {$gx + 0.13}] [expr {$contact_y + 0.08}]
    via via1 $gx $ty
    rect metal2 [expr {$gx - 0.6}] [expr {$ty - 0.1}] [expr {$gx + 0.15}] [expr {$ty + 0.1}]
    via via2 [expr {$gx - 0.45}] $ty
    reach t$bit [expr {$gx - 0.6}]

    # source down to the sum line
    rect metal2 [expr {$source - 0.1}] [expr {$line_y(sum) - 0.15}] [expr {$source + 0.1}] [expr {$bottom + 0.1}]
    via via2 $source $line_y(sum)
    reach sum [expr {$source - 0.1}]

    # substrate tap right of the source, down to the vss line
    set tx [expr {$centre + 1.2}]
    rect psubdiff $tx $bottom [expr {$tx + 0.4}] [expr {$bottom + 0.9}]
    rect psubdiffcont [expr {$tx + 0.07}] [expr {$bottom + 0.07}] [expr {$tx + 0.33}] [expr {$bottom + 0.83}]
    rect metal1 $tx $bottom [expr {$tx + 0.4}] [expr {$bottom + 0.9}]
    via via1 [expr {$tx + 0.15}] [expr {$bottom + 0.2}]
    rect metal2 [expr {$tx + 0.05}] [expr {$line_y(vss) - 0.15}] [expr {$tx + 0.25}] [expr {$bottom + 0.35}]
    via via2 [expr {$tx + 0.15}] $line_y(vss)
    reach vss [expr {$tx + 0.05}]
    return $top
}

# switches, one piece for each group, named from the left
set drain_top 0
set drain_tops {}
set band_right 0
set pieces {}
foreach group $groups {
    lassign $group bit columns count
    set x [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}]
    dict incr pieces $bit
    set name xswitch$bit
    if {$bit ne "0"} { append name _[dict get $pieces $bit] }
    set top [place_switch $name [expr {$count * $switch_width_per_unit}] $bit $x]
    lappend drain_tops $top
    set drain_top [expr {max($drain_top, $top)}]
    set band_right [expr {max($band_right, $x + 2.0)}]
}

# drains up to the pins of their columns on metal4
set drain_pad [expr {$drain_top + 0.6}]
set collector_y [expr {$drain_pad + 1.5}]
set pin_y [expr {$collector_y + 1.5}]
foreach group $groups top $drain_tops {
    lassign $group bit columns
    set x [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}]
    rect metal2 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$drain_pad + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$drain_pad - 0.3}] [expr {$x + 0.15}] [expr {$drain_pad + 0.3}]
    via via2 $x $drain_pad
    rect metal3 [expr {$x - 0.15}] [expr {$drain_pad - 0.3}] [expr {$x + 0.15}] [expr {$drain_pad + 0.3}]
    via via3 $x $drain_pad
    rect metal4 [expr {$x - 0.15}] [expr {$drain_pad - 0.3}] [expr {$x + 0.15}] [expr {$collector_y + 0.15}]
    rect metal4 [expr {[lindex $columns 0] - 0.15}] [expr {$collector_y - 0.15}] \
        [expr {[lindex $columns end] + 0.15}] [expr {$collector_y + 0.15}]
    foreach column $columns {
        rect metal4 [expr {$column - 0.15}] [expr {$collector_y - 0.15}] [expr {$column + 0.15}] [expr {$pin_y + 0.3}]
    }
}

# A pin from a top plate strip at x, y down to metal4
proc pin {x y} {
    via via5 $x $y 0.31
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via via4 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# A dummy's top plate onto the sheet
proc tie {x y} {
    via via5 $x $y 0.31
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
}

proc strip {x y0 y1} {
    rect metal6 [expr {$x - 0.82}] $y0 [expr {$x + 0.82}] $y1
}

# sheet and rows
set sheet_bottom [expr {$pin_y + 1.5}]
set row_bottom [expr {$sheet_bottom + 0.6}]
set low_centre [expr {$row_bottom + $unit / 2.0}]
set high_centre [expr {$low_centre + $pitch}]
set row_top [expr {$high_centre + $unit / 2.0}]
set sheet_top [expr {$row_top + 0.6}]
set sheet_right [expr {$left + ($slot_count - 1) * $pitch + $unit + 0.6}]
rect metal5 [expr {$left - 0.6}] $sheet_bottom $sheet_right $sheet_top

# heights of the ties and their vss lines, and the columns and shields that reach them
set top_pin_y [expr {$sheet_top + 1.5}]
set y [expr {$top_pin_y + 1.2}]
set tie_y {}
set tie_slots {}
set shield_lines {}
set tie_bits [lsort [dict keys $ties]]
foreach bit $tie_bits {
    lassign [dict get $ties $bit] shield inner
    dict set tie_y $bit $y
    lappend tie_slots $inner [expr {$slot_count - 1 - $inner}]
    if {$bit ne [lindex $tie_bits end]} {
        set y [expr {$y + 1.0}]
        dict set shield_lines $shield $y
        dict set shield_lines [expr {$slot_count - 1 - $shield}] $y
    }
    set y [expr {$y + 1.0}]
}

# units, each centred on its place, and the top plate strips of each column
set count {}
set dummies 0
for {set slot 0} {$slot < $slot_count} {incr slot} {
    set column [lindex $slots $slot]
    set x [expr {$left + $slot * $pitch + $unit / 2.0}]
    if {$column eq "s"} {
        set top [expr {$top_pin_y + 1.0}]
        if {[dict exists $shield_lines $slot]} {
            set top [expr {[dict get $shield_lines $slot] + 0.65}]
            pin $x [dict get $shield_lines $slot]
        }
        strip $x [expr {$pin_y - 0.65}] $top
        pin $x $pin_y
        rect metal4 [expr {$x - 0.15}] [expr {$line_y(vss) - 0.15}] [expr {$x + 0.15}] $pin_y
        via via3 $x $line_y(vss)
        reach vss [expr {$x - 0.15}]
        continue
    }
    foreach bit $column cy [list $low_centre $high_centre] {
        if {$bit eq "d"} {
            set name xdummy_[incr dummies]
        } else {
            dict incr count $bit 0
            set name xunit${bit}_[dict get $count $bit]
            dict incr count $bit
        }
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $unit l $unit wmin $unit lmin $unit
        select cell $name
        lassign [box values] x0 y0 x1 y1
        move to [on_grid [expr {$x - ($x1 - $x0) / 2.0}]] [on_grid [expr {$cy - ($y1 - $y0) / 2.0}]]
        select clear
    }
    lassign $column lower upper
    if {$lower eq "d"} {
        strip $x $low_centre $high_centre
        tie $x [expr {($low_centre + $high_centre) / 2.0}]
    } elseif {$upper eq "d"} {
        strip $x [expr {$pin_y - 0.65}] $low_centre
        pin $x $pin_y
        set y [expr {$sheet_top + 0.31}]
        strip $x $high_centre [expr {$y + 0.65}]
        tie $x $y
    } elseif {$slot in $tie_slots} {
        strip $x [expr {$pin_y - 0.65}] [expr {$top_pin_y + 0.65}]
        pin $x $pin_y
        pin $x $top_pin_y
    } else {
        strip $x [expr {$pin_y - 0.65}] $high_centre
        pin $x $pin_y
    }
}

# ties and their vss lines on metal4
foreach bit $tie_bits {
    lassign [dict get $ties $bit] shield inner x0 x1
    set y [dict get $tie_y $bit]
    rect metal4 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    foreach x [list $x0 $x1] {
        rect metal4 [expr {$x - 0.15}] $top_pin_y [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}
dict for {slot y} $shield_lines {
    lappend shield_ends($y) [expr {$left + $slot * $pitch + $unit / 2.0}]
}
foreach y [array names shield_ends] {
    lassign [lsort -real $shield_ends($y)] x0 x1
    rect metal4 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}
set band_right [expr {max($band_right, $sheet_right)}]
set channel_right [place_trunks $trunk_order [expr {$band_right + 2.0}]]

# lines right to their trunks
foreach net {sum vss t0 t1 t2 t3 t4} {
    set y $line_y($net)
    set tx [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_width $net] / 2.0}]
    set width [expr {$net in {sum vss} ? 0.3 : 0.15}]
    rect metal3 [expr {[dict get $line_left $net] - 0.2}] [expr {$y - $width}] [expr {$tx + $half}] [expr {$y + $width}]
    rect via3 [expr {$tx - $half + 0.05}] [expr {$y - 0.1}] [expr {$tx + $half - 0.05}] [expr {$y + 0.1}]
    span $net $y
}

# bottom plate sheet to its trunk
set y [expr {($row_bottom + $row_top) / 2.0}]
set tx [dict get $trunk_x plate]
rect metal5 [expr {$sheet_right - 0.5}] [expr {$y - 0.3}] [expr {$tx + 0.3}] [expr {$y + 0.3}]
via via4 $tx $y
span plate $y

draw_trunks $ports
finish_cell ../trim_array.gds
