# Curlew-IF bias block layout, run in Magic with the kit's magicrc (scripts/layout.tcl)

# The MOS devices sit in horizontal bands as in the OTA layout: source, drain and bulk
# tracks on metal3 below each band, gate tracks above it, every track running right to
# its net's metal4 trunk. The rppd resistors stand upright in one band above the MOS bands
# with their lower ends on tracks below the band and their upper ends on tracks above it.
# The reservoir capacitors stand in a column right of the trunks.

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} { set out_dir $env(LAYOUT_DIR) }
# own cell folder, since the OTA layout uses some of the same instance names
file mkdir $out_dir/bias_cells
cd $out_dir/bias_cells
file delete -force {*}[glob -nocomplain *.mag]
drc off
units microns
load bias -silent

# drawing helpers
proc on_grid {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A device with its core (diffusion and metal1) from x and its diffusion from y, as in the
# OTA layout. Returns the core width.
proc device {name type w l nf x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        topc 1 botc 0 viagate 0 conn_gates 1 doports 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    if {$type eq "pmos"} { set inset 0.31; set below 0.31 } else { set inset 0; set below 0.18 }
    move to [on_grid [expr {$x - $inset}]] [on_grid [expr {$y - $below}]]
    select clear
    return [expr {$x1 - $x0 - 2 * $inset}]
}

# MOS bands, bottom to top
# A piece is {name w l fingers drain gate source bulk}. The dummies have every terminal on
# their bulk net and are left out of the comparison.
# The seven 10 uA sinks are copies of xref. The four that feed vsum stand two either side
# of xref, so their sum and xref share a centre, and one dummy closes each end.
set bands {
    sinks nmos {
        {xdummy_1 1 1 1 vss vss vss vss}
        {xsink2a 1 1 1 vsum ibias vss vss} {xsink1 1 1 1 vtail ibias vss vss}
        {xsink2b 1 1 1 vsum ibias vss vss} {xref 1 1 1 ibias ibias vss vss}
        {xsink2c 1 1 1 vsum ibias vss vss} {xsink3 1 1 1 vcascp ibias vss vss}
        {xsink2d 1 1 1 vsum ibias vss vss}
        {xdummy_2 1 1 1 vss vss vss vss}
    }
    replicas nmos {
        {xcnrep 6 1 1 vcascn vcascn cnlift vss} {xcasload 6 1 1 vload vcascn loadmid vss}
        {xldload 3 1 1 loadmid vload vss vss}
    }
    sources pmos {
        {xdummy_3 4 0.5 1 vdd vdd vdd vdd}
        {xsource1 4 0.5 1 vcascn vtail vdd vdd} {xtailref 4 0.5 1 vtail vtail vdd vdd}
        {xsource2 4 0.5 1 vload vtail vdd vdd}
        {xdummy_4 4 0.5 1 vdd vdd vdd vdd}
    }
    pmos_replicas pmos {
        {xsumrep 4 0.35 2 vsum vsum sumtop sumtop} {xcprep 4 0.5 3 vcascp vcascp cptop cptop}
    }
}

# resistors, left to right: {name w l lower upper}
# The reference string stands together, in order, with equal widths.
set resistors {
    {xs4 2 14.6 vss vkn} {xs3 2 10.5 vkn vocm} {xs2 2 10.5 vocm vkp} {xs1 2 27.2 vkp vdd}
    {xsumdrop 1 14.6 sumtop vdd} {xcpdrop 0.5 68.6 cptop vdd} {xcnlift 0.5 29.3 vss cnlift}
}

# capacitors, bottom to top: {name side top bottom}
set capacitors {
    {xcsum_1 22.5 vsum vss} {xcsum_2 22.5 vsum vss} {xcsum_3 22.5 vsum vss} {xcsum_4 22.5 vsum vss}
    {xcocm_1 18 vocm vss} {xcocm_2 18 vocm vss} {xcocm_3 18 vocm vss} {xcocm_4 18 vocm vss}
    {xckp 26 vkp vss} {xckn 26 vkn vss}
    {xccp 18 vcascp vss} {xccn 18 vcascn vss} {xctail 18 vtail vdd} {xcload 18 vload vss}
}

# trunks, left to right, with their widths
set trunk_order {
    vss 1.2 ibias 0.3 vsum 0.3 vocm 0.3 vkp 0.3 vkn 0.3 vtail 0.3 vcascp 0.3 vcascn 0.3
    vload 0.3 sumtop 0.3 cptop 0.3 cnlift 0.3 loadmid 0.3 vdd 1.2
}
set ports {vdd vss ibias vsum vocm vkp vkn vtail vcascp vcascn vload}

set track_pitch 0.56
set piece_gap 0.45
set well_gap 4.0
set resistor_gap 2.0

# place the pieces of every band
set previous_top 0.0
set previous_well_top -10.0
set band_right 0.0
set connections {}
foreach {band type pieces} $bands {
    set drains {}
    set gates {}
    foreach piece $pieces {
        lassign $piece name w l nf drain gate source bulk
        foreach net [list $drain $source $bulk] { if {$net ni $drains} { lappend drains $net } }
        if {$gate ni $gates} { lappend gates $gate }
    }
    set tallest 0
    foreach piece $pieces { set tallest [expr {max($tallest, [lindex $piece 1])}] }

    set low [expr {$previous_top + $track_pitch + 1.3 + $track_pitch * ([llength $drains] - 1)}]
    set bottom [on_grid [expr {max($low, $previous_well_top + 3.16)}]]

    set x 1.0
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
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set net [expr {$strip % 2 == 0 ? $drain : $source}]
            set sx [expr {$centre + ($strip - $nf / 2.0) * $pitch}]
            lappend connections [list $band strip $net $sx $bottom]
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

    # track heights: sources and drains below, gates above
    set gate_bar_top [expr {$bottom + $tallest + 0.30}]
    set index 0
    foreach net $drains {
        dict set track_y $band $net [expr {$bottom - 1.3 - $track_pitch * $index}]
        incr index
    }
    set index 0
    foreach net $gates {
        dict set gate_y $band $net [expr {$gate_bar_top + 0.5 + $track_pitch * $index}]
        incr index
    }
    set previous_top [expr {$gate_bar_top + 0.5 + $track_pitch * ([llength $gates] - 1)}]
    set previous_well_top [expr {$bottom + $tallest + 0.31}]
}

# resistor band
# The generator draws each resistor upright from its lower left corner, with a metal2 pad
# 0.19 um inside either end of the poly.
set lowers {}
set uppers {}
set tallest 0
foreach resistor $resistors {
    lassign $resistor name w l lower upper
    if {$lower ni $lowers} { lappend lowers $lower }
    if {$upper ni $uppers} { lappend uppers $upper }
    set tallest [expr {max($tallest, $l + 0.86)}]
}
set bottom [on_grid [expr {max($previous_top + $track_pitch + 2.0 + $track_pitch * ([llength $lowers] - 1),
    $previous_well_top + 3.16)}]]
set x 1.0
foreach resistor $resistors {
    lassign $resistor name w l lower upper
    box values [on_grid $x] $bottom [on_grid $x] $bottom
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 doports 0
    set centre [expr {$x + $w / 2.0}]
    lappend connections [list resistors lower $lower $centre [expr {$bottom + 0.19}]]
    lappend connections [list resistors upper $upper $centre [expr {$bottom + $l + 0.67}]]
    set x [expr {$x + $w + $resistor_gap}]
}
set band_right [expr {max($band_right, $x)}]
set index 0
foreach net $lowers {
    dict set track_y resistors $net [expr {$bottom - 1.3 - $track_pitch * $index}]
    incr index
}
set index 0
foreach net $uppers {
    dict set gate_y resistors $net [expr {$bottom + $tallest + 1.3 + $track_pitch * $index}]
    incr index
}

# trunk positions in the channel
set x [expr {$band_right + 2.0}]
foreach {net width} $trunk_order {
    dict set trunk_x $net [expr {$x + $width / 2.0}]
    dict set trunk_width $net $width
    set x [expr {$x + $width + 0.4}]
}
set channel_right $x

# reach the tracks
set track_left {}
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
        lower {
            set ty [dict get $track_y $band $net]
            rect metal2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] $y
            via via2 $x $ty
            set left [expr {$x - 0.15}]
        }
        upper {
            set ty [dict get $gate_y $band $net]
            rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ty + 0.15}]
            via via2 $x $ty
            set left [expr {$x - 0.15}]
        }
    }
    set key [list $ty $net]
    if {![dict exists $track_left $key] || $left < [dict get $track_left $key]} {
        dict set track_left $key $left
    }
}

# tracks to their trunks
set trunk_span {}
proc span {net y} {
    global trunk_span
    if {[dict exists $trunk_span $net]} {
        lassign [dict get $trunk_span $net] low high
        dict set trunk_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set trunk_span $net [list $y $y]
    }
}
dict for {key left} $track_left {
    lassign $key ty net
    set tx [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_width $net] / 2.0}]
    rect metal3 [expr {$left - 0.2}] [expr {$ty - 0.15}] [expr {$tx + $half}] [expr {$ty + 0.15}]
    rect via3 [expr {$tx - $half + 0.05}] [expr {$ty - 0.1}] [expr {$tx + $half - 0.05}] [expr {$ty + 0.1}]
    span $net $ty
}

# capacitors beside the channel, as in the OTA layout
set cap_x [expr {$channel_right + 4.0}]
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

# trunks, with the ports labelled at their top ends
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

select top cell
writeall force
gds write ../bias.gds
quit -noprompt
