# Curlew-IF bootstrapped switch layout, run in Magic with the kit's magicrc (scripts/layout.tcl)

# The devices sit in bands with their tracks and trunks as in the OTA layout, and the
# boost capacitor stands right of the trunks. The charger and top switch have their bulk
# on the boosted node, so they get an n-well of their own beside the vdd well.
# Every femtofarad on gate and top costs boost, most of all against ctl, enb and enb_late,
# which fall as the gate rises. So the devices on gate sit at the right end of each band,
# gate and top take the first trunks, and their tracks lie beside each other or beside mid
# and en, which rise with the gate.

source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_cell boot_switch boot_switch_cells

# bands, bottom to top: {name w l fingers drain gate source bulk}
# The pmos band starts 2.15 um in, so that it ends under the nmos band's right end.
set bands {
    nmos nmos {
        {xinvn 0.3 0.13 1 enb en vss vss} {xlaten 0.15 2 1 enb_late en vss vss}
        {xoff 0.3 0.13 1 mid enb vss vss} {xbotrst 2 0.13 1 bot enb_late vss vss}
        {xctldn 0.5 0.13 1 ctl en bot vss} {xcascode 1 0.13 1 gate vdd mid vss}
        {xctltrk 0.5 0.13 1 ctl gate bot vss} {xbotin 2 0.13 1 a gate bot vss}
        {xmain 4 0.13 1 a gate b vss}
    }
    pmos pmos {
        {xinvp 0.5 0.13 1 enb en vdd vdd} {xlatep 0.5 0.13 1 enb_late en vdd vdd}
        {xmidup 0.3 0.13 1 mid enb vdd vdd} {xctlup 0.5 0.13 1 ctl en vdd vdd}
        {xcharge 1.5 0.13 1 vdd gate top top} {xtop 2 0.13 1 gate ctl top top}
    }
}

# track order in each band, nearest the devices first
# The last nmos gate track and the first pmos drain track are both on gate, so they lie side
# by side.
set track_order {
    track_y nmos {gate mid a bot vss enb enb_late ctl b}
    gate_y nmos {enb enb_late vdd en gate}
    track_y pmos {enb enb_late ctl vdd mid top gate}
    gate_y pmos {gate en enb ctl}
}

# Reorders a band's tracks over the heights that place_band gave them
proc order_tracks {table band nets} {
    upvar #0 $table heights
    set levels [lsort -real [lmap net $nets {dict get $heights $band $net}]]
    if {$table eq "track_y"} { set levels [lreverse $levels] }
    foreach net $nets level $levels { dict set heights $band $net $level }
}

# boost capacitor, top plate on the boosted node: {name side top bottom}
set capacitors {
    {xboost 10 top bot}
}

# trunks, left to right, with their widths
# b stands between the supplies, to keep a and b from coupling.
set trunk_order {
    gate 0.3 top 0.3 mid 0.3 en 0.3 a 0.6 bot 0.3 ctl 0.3 enb 0.3 enb_late 0.3
    vss 1.2 b 0.6 vdd 1.2
}
set ports {vdd vss a b en}

# Tracks and trunks stand wider apart than in the OTA, since every control node here is
# small and its timing sets the boost.
set track_pitch 0.9
foreach {band type pieces} $bands start {1.0 3.15} { place_band $band $type $pieces $start }
foreach {table band nets} $track_order { order_tracks $table $band $nets }
set channel_right [place_trunks $trunk_order [expr {$band_right + 2.0}] 0.9]
run_tracks
place_capacitors $capacitors [expr {$channel_right + 4.0}]
draw_trunks $ports
finish_cell ../boot_switch.gds
