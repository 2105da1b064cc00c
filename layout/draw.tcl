# Drawing procedures shared by the layout scripts, sourced inside Magic

# The scripts keep their layout state in globals: each band adds to connections and to
# the track heights (track_y below a band, gate_y above it), and the trunks record their
# x, width and vertical span.
set connections {}
set track_y {}
set gate_y {}
set trunk_x {}
set trunk_width {}
set trunk_span {}
set previous_top 0.0
set previous_well_top -10.0
set band_right 0.0

set track_pitch 0.56
set piece_gap 0.45
set well_gap 4.0

proc on_grid {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A device with its core (diffusion and metal1) from x and its diffusion from y. The pMOS
# generator draws 0.31 um of n-well round the core, and the nMOS generator 0.18 um of poly
# below the diffusion. Returns the core width.
# Under 0.3 um the source and drain pads stand above the diffusion, so the gate contact
# is moved 0.1 um further out to keep its metal1 clear of them.
proc device {name type w l nf x y} {
    box values 0 0 0 0
    set contact_distance [expr {$w < 0.3 ? 0.32 : 0.22}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        topc 1 botc 0 viagate 0 conn_gates 1 doports 0 gate_to_polycont $contact_distance
    select cell $name
    lassign [box values] x0 y0 x1 y1
    if {$type eq "pmos"} { set inset 0.31; set below 0.31 } else { set inset 0; set below 0.18 }
    move to [on_grid [expr {$x - $inset}]] [on_grid [expr {$y - $below}]]
    select clear
    return [expr {$x1 - $x0 - 2 * $inset}]
}

# Tracks of a band or of a row of pins, spaced by the track pitch from a first height
proc stack_tracks {table band nets first step} {
    upvar #0 $table heights
    set index 0
    foreach net $nets {
        dict set heights $band $net [expr {$first + $step * $index}]
        incr index
    }
}

# One band of MOS pieces {name w l fingers drain gate source bulk}, above the last band and
# from x. Pieces of one device (name_1, name_2, ...) are joined in parallel by their tracks,
# and a change of bulk net starts a new well or substrate tap.
proc place_band {band type pieces {x 1.0}} {
    global connections previous_top previous_well_top band_right track_pitch piece_gap well_gap
    set drains {}
    set gates {}
    set tallest 0
    foreach piece $pieces {
        lassign $piece name w l nf drain gate source bulk
        foreach net [list $drain $source $bulk] { if {$net ni $drains} { lappend drains $net } }
        if {$gate ni $gates} { lappend gates $gate }
        set tallest [expr {max($tallest, $w)}]
    }

    # diffusion bottom, clear of the band below and its well
    set low [expr {$previous_top + $track_pitch + 1.3 + $track_pitch * ([llength $drains] - 1)}]
    set bottom [on_grid [expr {max($low, $previous_well_top + 3.16)}]]

    set well ""
    set segments {}
    foreach piece $pieces {
        lassign $piece name w l nf drain gate source bulk
        if {$well ne "" && $bulk ne $well} { set x [expr {$x + $well_gap - $piece_gap}] }
        if {$bulk ne $well} { lappend segments [list $bulk $x]; set well $bulk }
        set core [device $name $type $w $l $nf $x $bottom]
        set pitch [expr {$l + 0.38}]
        set centre [expr {$x + $core / 2.0}]

        # source and drain strips alternate from the left, drain first
        # Below 0.5 um the contact pads are under metal1's minimum area, so their metal1
        # is drawn on downward.
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 == 0 ? $drain : $source}]
            set sx [expr {$centre + ($strip - $nf / 2.0) * $pitch}]
            lappend connections [list $band strip $net $sx $bottom]
            if {$w < 0.5} {
                rect metal1 [expr {$sx - 0.15}] [expr {$bottom - 0.3}] [expr {$sx + 0.15}] [expr {$bottom + 0.05}]
            }
        }

        # gate bar reached between the middle fingers
        set finger [expr {$nf / 2}]
        set gx [expr {$centre + ($finger + 0.5 - $nf / 2.0) * $pitch}]
        lappend connections [list $band gate $gate $gx [expr {$bottom + $w + 0.14}]]

        set x [expr {$x + $core + $piece_gap}]
        set segments [lreplace $segments end end [list $bulk [lindex $segments end 1] [expr {$x - $piece_gap}]]]
    }
    set band_right [expr {max($band_right, $x)}]

    # substrate or well tap along the bottom, with its bulk via at the left end
    foreach segment $segments {
        lassign $segment bulk x0 x1
        set x0 [expr {$x0 - 0.9}]
        set x1 [expr {$x1 + 0.3}]
        set tap_low [expr {$bottom - 0.85}]
        set tap_high [expr {$bottom - 0.55}]
        if {$type eq "pmos"} {
            rect nsubdiff $x0 $tap_low $x1 $tap_high
            rect nsubdiffcont [expr {$x0 + 0.07}] [expr {$tap_low + 0.07}] [expr {$x1 - 0.07}] [expr {$tap_high - 0.07}]
            rect nwell [expr {$x0 - 0.31}] [expr {$tap_low - 0.31}] [expr {$x1 + 0.31}] [expr {$bottom + $tallest + 0.31}]
        } else {
            rect psubdiff $x0 $tap_low $x1 $tap_high
            rect psubdiffcont [expr {$x0 + 0.07}] [expr {$tap_low + 0.07}] [expr {$x1 - 0.07}] [expr {$tap_high - 0.07}]
        }
        rect metal1 $x0 $tap_low $x1 $tap_high
        via via1 [expr {$x0 + 0.27}] [expr {$bottom - 0.7}]
        lappend connections [list $band bulk $bulk [expr {$x0 + 0.27}] [expr {$bottom - 0.7}]]
    }

    # sources and drains below, gates above
    set gate_bar_top [expr {$bottom + $tallest + 0.30}]
    stack_tracks track_y $band $drains [expr {$bottom - 1.3}] -$track_pitch
    stack_tracks gate_y $band $gates [expr {$gate_bar_top + 0.5}] $track_pitch
    set previous_top [expr {$gate_bar_top + 0.5 + $track_pitch * ([llength $gates] - 1)}]
    set previous_well_top [expr {$bottom + $tallest + 0.31}]
}

# Trunks from x, left to right, given as {net width ...}, gap apart. Returns the channel's
# right edge.
proc place_trunks {order x {gap 0.4}} {
    global trunk_x trunk_width
    foreach {net width} $order {
        dict set trunk_x $net [expr {$x + $width / 2.0}]
        dict set trunk_width $net $width
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

proc span {net y} {
    global trunk_span
    if {[dict exists $trunk_span $net]} {
        lassign [dict get $trunk_span $net] low high
        dict set trunk_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set trunk_span $net [list $y $y]
    }
}

# Every connection reaches its track, and every track runs right to its trunk on metal3.
# A track of a net with no trunk only joins its own connections.
# A pin is a metal2 pad at height y on a track above or below it, 0.3 um wide, and a riser
# is a metal4 line that lands on the track at x through via3.
proc run_tracks {} {
    global connections track_y gate_y trunk_x trunk_width
    set track_left {}
    set track_right {}
    foreach connection $connections {
        lassign $connection band kind net x y
        switch $kind {
            strip {
                set ty [dict get $track_y $band $net]
                rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.06}]
                via via2 $x $ty
                set left [expr {$x - 0.1}]
            }
            bulk {
                set ty [dict get $track_y $band $net]
                rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                via via2 $x $ty
                set left [expr {$x - 0.1}]
            }
            gate {
                set ty [dict get $gate_y $band $net]
                rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + 0.15}]
                via via1 $x $ty
                rect metal2 [expr {$x - 0.15}] [expr {$ty - 0.1}] [expr {$x + 0.6}] [expr {$ty + 0.1}]
                via via2 [expr {$x + 0.45}] $ty
                set left [expr {$x - 0.1}]
            }
            lower - upper {
                set table [expr {$kind eq "lower" ? $track_y : $gate_y}]
                set ty [dict get $table $band $net]
                rect metal2 [expr {$x - 0.15}] [expr {min($y, $ty - 0.15)}] \
                    [expr {$x + 0.15}] [expr {max($y, $ty + 0.15)}]
                via via2 $x $ty
                set left [expr {$x - 0.15}]
            }
            riser {
                set ty [dict get $track_y $band $net]
                via via3 $x $ty
                set left [expr {$x - 0.15}]
            }
        }
        set key [list $ty $net]
        if {![dict exists $track_left $key] || $left < [dict get $track_left $key]} {
            dict set track_left $key $left
        }
        set right [expr {2 * $x - $left}]
        if {![dict exists $track_right $key] || $right > [dict get $track_right $key]} {
            dict set track_right $key $right
        }
    }

    dict for {key left} $track_left {
        lassign $key ty net
        if {![dict exists $trunk_x $net]} {
            rect metal3 [expr {$left - 0.2}] [expr {$ty - 0.15}] \
                [expr {[dict get $track_right $key] + 0.2}] [expr {$ty + 0.15}]
            continue
        }
        set tx [dict get $trunk_x $net]
        set half [expr {[dict get $trunk_width $net] / 2.0}]
        rect metal3 [expr {$left - 0.2}] [expr {$ty - 0.15}] [expr {$tx + $half}] [expr {$ty + 0.15}]
        rect via3 [expr {$tx - $half + 0.05}] [expr {$ty - 0.1}] [expr {$tx + $half - 0.05}] [expr {$ty + 0.1}]
        span $net $ty
    }
}

# Capacitors {name side top bottom} in a column from x, bottom to top. The bottom plate
# (metal5) runs to its trunk at the foot of the capacitor, and the top plate (TopMetal1)
# drops to metal5 on the left through TopVia1.
proc place_capacitors {capacitors cap_x} {
    global trunk_x
    set y 0.0
    foreach capacitor $capacitors {
        lassign $capacitor name side top bottom
        box values [on_grid $cap_x] [on_grid $y] [on_grid $cap_x] [on_grid $y]
        magic::gencell sg13g2::cap_cmim $name w $side l $side
        set plate [expr {$side + 1.2}]

        set tx [dict get $trunk_x $bottom]
        rect metal5 [expr {$tx - 0.15}] [expr {$y + 0.3}] [expr {$cap_x + 0.6}] [expr {$y + 0.6}]
        via via4 $tx [expr {$y + 0.45}]
        span $bottom [expr {$y + 0.45}]

        set tab [expr {$y + $plate - 2.4}]
        rect metal6 [expr {$cap_x - 2.8}] $tab [expr {$cap_x + 2.0}] [expr {$tab + 1.8}]
        via via5 [expr {$cap_x - 2.1}] [expr {$tab + 0.9}] 0.31
        rect metal5 [expr {$cap_x - 2.5}] [expr {$tab + 0.5}] [expr {$cap_x - 1.6}] [expr {$tab + 1.3}]
        set tx [dict get $trunk_x $top]
        rect metal5 [expr {$tx - 0.15}] [expr {$tab + 0.75}] [expr {$cap_x - 1.6}] [expr {$tab + 1.05}]
        via via4 $tx [expr {$tab + 0.9}]
        span $top [expr {$tab + 0.9}]

        set y [expr {$y + $plate + 3.5}]
    }
}

# Metal4 trunks over their spans, with the ports labelled at their top ends
proc draw_trunks {ports} {
    global trunk_x trunk_width trunk_span
    dict for {net extent} $trunk_span {
        lassign $extent low high
        set tx [dict get $trunk_x $net]
        set half [expr {[dict get $trunk_width $net] / 2.0}]
        rect metal4 [expr {$tx - $half}] [expr {$low - 0.2}] [expr {$tx + $half}] [expr {$high + 0.6}]
    }
    set index 1
    foreach net $ports {
        lassign [dict get $trunk_span $net] low high
        set tx [dict get $trunk_x $net]
        set half [expr {[dict get $trunk_width $net] / 2.0}]
        box values [on_grid [expr {$tx - $half}]] [on_grid [expr {$high + 0.3}]] \
            [on_grid [expr {$tx + $half}]] [on_grid [expr {$high + 0.6}]]
        label $net c metal4
        port make $index
        incr index
    }
}

# Opens the cell in its own folder of out_dir, which holds the generated device cells
proc start_cell {cell folder} {
    global env
    set out_dir build/layout
    if {[info exists env(LAYOUT_DIR)]} { set out_dir $env(LAYOUT_DIR) }
    file mkdir $out_dir/$folder
    cd $out_dir/$folder
    file delete -force {*}[glob -nocomplain *.mag]
    drc off
    units microns
    load $cell -silent
}

proc finish_cell {gds} {
    select top cell
    writeall force
    gds write $gds
    quit -noprompt
}
