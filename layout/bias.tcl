# Curlew-IF bias block layout, run in Magic with the kit's magicrc (scripts/layout.tcl)

# The MOS devices sit in horizontal bands as in the OTA layout: source, drain and bulk
# tracks on metal3 below each band, gate tracks above it, every track running right to
# its net's metal4 trunk. The rppd resistors stand upright in one band above the MOS bands
# with their lower ends on tracks below the band and their upper ends on tracks above it.
# The reservoir capacitors stand in a column right of the trunks.

source [file join [file dirname [file normalize [info script]]] draw.tcl]
# own cell folder, since the OTA layout uses some of the same instance names
start_cell bias bias_cells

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
set resistor_gap 2.0

foreach {band type pieces} $bands { place_band $band $type $pieces }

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
stack_tracks track_y resistors $lowers [expr {$bottom - 1.3}] -$track_pitch
stack_tracks gate_y resistors $uppers [expr {$bottom + $tallest + 1.3}] $track_pitch

set channel_right [place_trunks $trunk_order [expr {$band_right + 2.0}]]
run_tracks
place_capacitors $capacitors [expr {$channel_right + 4.0}]
draw_trunks $ports
finish_cell ../bias.gds
