# Curlew-IF bootstrapped switch layout, run in Magic with the kit's magicrc (scripts/layout.tcl)

# The devices sit in bands with their tracks and trunks as in the OTA layout, and the
# boost capacitor stands right of the trunks. The charger and top switch have their bulk
# on the boosted node, so they get an n-well of their own beside the vdd well.

source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_cell boot_switch boot_switch_cells

# bands, bottom to top: {name w l fingers drain gate source bulk}
# xbotin comes first and xmain last, so the tracks of a and b lie at the band's two ends.
set bands {
    nmos nmos {
        {xbotin 2 0.13 1 a gate bot vss} {xbotrst 1 0.13 1 bot enb_late vss vss}
        {xctldn 0.5 0.13 1 ctl en bot vss} {xctltrk 0.5 0.13 1 ctl gate bot vss}
        {xcascode 1 0.13 1 gate vdd mid vss} {xoff 0.3 0.13 1 mid enb vss vss}
        {xinvn 0.3 0.13 1 enb en vss vss} {xlaten 0.15 2 1 enb_late en vss vss}
        {xmain 4 0.13 1 a gate b vss}
    }
    pmos pmos {
        {xinvp 0.5 0.13 1 enb en vdd vdd} {xlatep 0.5 0.13 1 enb_late en vdd vdd}
        {xmidup 0.3 0.13 1 mid enb vdd vdd} {xctlup 0.5 0.13 1 ctl en vdd vdd}
        {xcharge 1 0.13 1 vdd gate top top} {xtop 2 0.13 1 gate ctl top top}
    }
}

# boost capacitor, top plate on the boosted node: {name side top bottom}
set capacitors {
    {xboost 8 top bot}
}

# trunks, left to right, with their widths
# The switch terminals stand apart, b between the supplies, to keep a and b from coupling.
set trunk_order {
    a 0.6 bot 0.3 top 0.3 gate 0.3 ctl 0.3 mid 0.3 en 0.3 enb 0.3 enb_late 0.3
    vss 1.2 b 0.6 vdd 1.2
}
set ports {vdd vss a b en}

# Tracks and trunks stand wider apart than in the OTA, since every control node here is
# small and its timing sets the boost.
set track_pitch 0.9
foreach {band type pieces} $bands { place_band $band $type $pieces }
set channel_right [place_trunks $trunk_order [expr {$band_right + 2.0}] 0.9]
run_tracks
place_capacitors $capacitors [expr {$channel_right + 4.0}]
draw_trunks $ports
finish_cell ../boot_switch.gds
