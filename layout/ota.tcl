# Curlew-IF OTA layout, run in Magic with the kit's magicrc (scripts/layout.tcl)

# The devices come from the kit's generators and sit in horizontal bands. Each
# band has one metal3 track for every net that it uses: source and drain nets
# below the band, reached by metal2 strips, and gate nets above it, reached by
# metal1 from the gate bar. Every track runs right to the net's metal4 trunk in
# the channel beside the bands, and the capacitors reach the trunks on metal5.

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} { set out_dir $env(LAYOUT_DIR) }
file mkdir $out_dir
cd $out_dir
file delete -force {*}[glob -nocomplain *.mag]
drc off
units microns
load ota -silent

# drawing helpers
proc on_grid {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A device with its core (diffusion and metal1) from x and its diffusion from
# y. The pMOS generator draws 0.31 um of n-well round the core, and the nMOS
# generator 0.18 um of poly below the diffusion. Returns the core width.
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

# bands, bottom to top
# A piece is {name w l fingers drain gate source bulk}. Pieces of one device
# (name_1, name_2, ...) are joined in parallel by their tracks.
set bands {
    nbooster_sinks nmos {
        {xbnsp 4 1 3 fnp vload vss vss} {xbnsr 4 1 6 fnr vload vss vss}
        {xbnsn 4 1 3 fnn vload vss vss} {xbpt 4 1 6 bpt vload vss vss}
        {xrnld 3 1 1 vrefn vload vss vss}
    }
    nbooster_cascodes nmos {
        {xbncp 4 1 3 gcnp vcascn fnp vss} {xbncr 4 1 6 bnm vcascn fnr vss}
        {xbncn 4 1 3 gcnn vcascn fnn vss} {xrncg 6 1 1 rnt vcascn vrefn vss}
    }
    loads nmos {
        {xldp_1 4 1 3 np cmfb vss vss} {xldn_1 4 1 3 nn cmfb vss vss}
        {xldn_2 4 1 3 nn cmfb vss vss} {xldp_2 4 1 3 np cmfb vss vss}
        {xldp_3 4 1 3 np cmfb vss vss} {xldn_3 4 1 3 nn cmfb vss vss}
        {xldn_4 4 1 3 nn cmfb vss vss} {xldp_4 4 1 3 np cmfb vss vss}
    }
    ncascodes_lower nmos {
        {xcnp_1 4 0.5 3 outp gcnp np vss} {xcnn_1 4 0.5 3 outn gcnn nn vss}
        {xcnn_2 4 0.5 3 outn gcnn nn vss} {xcnp_2 4 0.5 3 outp gcnp np vss}
    }
    ncascodes_upper nmos {
        {xcnp_3 4 0.5 3 outp gcnp np vss} {xcnn_3 4 0.5 3 outn gcnn nn vss}
        {xcnn_4 4 0.5 3 outn gcnn nn vss} {xcnp_4 4 0.5 3 outp gcnp np vss}
    }
    nbooster_inputs nmos {
        {xbpip 4 0.5 2 fdp dp bpt vss} {xbpin 4 0.5 2 fdn dn bpt vss}
        {xbpir 4 0.5 4 fdr vrefp bpt vss} {xbpmp 4 1 1 gcpp bpm vss vss}
        {xbpmr 4 1 2 bpm bpm vss vss} {xbpmn 4 1 1 gcpn bpm vss vss}
    }
    nswitches nmos {
        {xinva 1 0.13 1 cmab cma vss vss} {xsaop 4 0.13 1 outp cma tsp vss}
        {xsbop 4 0.13 1 vocm cmb tsp vss} {xsafp 4 0.13 1 cmfb cma bsp vss}
        {xsbfp 4 0.13 1 vload cmb bsp vss} {xsbfn 4 0.13 1 vload cmb bsn vss}
        {xsafn 4 0.13 1 cmfb cma bsn vss} {xsbon 4 0.13 1 vocm cmb tsn vss}
        {xsaon 4 0.13 1 outn cma tsn vss} {xinvb 1 0.13 1 cmbb cmb vss vss}
    }
    pswitches pmos {
        {xinvap 2 0.13 1 cmab cma vdd vdd} {xsaopp 8 0.13 1 outp cmab tsp vdd}
        {xsbopp 8 0.13 1 vocm cmbb tsp vdd} {xsafpp 8 0.13 1 cmfb cmab bsp vdd}
        {xsbfpp 8 0.13 1 vload cmbb bsp vdd} {xsbfnp 8 0.13 1 vload cmbb bsn vdd}
        {xsafnp 8 0.13 1 cmfb cmab bsn vdd} {xsbonp 8 0.13 1 vocm cmbb tsn vdd}
        {xsaonp 8 0.13 1 outn cmab tsn vdd} {xinvbp 2 0.13 1 cmbb cmb vdd vdd}
    }
    pcascodes_lower pmos {
        {xcasp_1 4 0.5 6 outp gcpp dp dp} {xcasn_1 4 0.5 6 outn gcpn dn dn}
        {xcasn_2 4 0.5 6 outn gcpn dn dn} {xcasp_2 4 0.5 6 outp gcpp dp dp}
    }
    pcascodes_upper pmos {
        {xcasp_3 4 0.5 6 outp gcpp dp dp} {xcasn_3 4 0.5 6 outn gcpn dn dn}
        {xcasn_4 4 0.5 6 outn gcpn dn dn} {xcasp_4 4 0.5 6 outp gcpp dp dp}
    }
    pair pmos {
        {xdummy_1 4 0.35 2 tail tail tail tail}
        {xinp_1 4 0.35 4 dp sump tail tail} {xinn_1 4 0.35 4 dn sumn tail tail}
        {xinn_2 4 0.35 4 dn sumn tail tail} {xinp_2 4 0.35 4 dp sump tail tail}
        {xinp_3 4 0.35 4 dp sump tail tail} {xinn_3 4 0.35 4 dn sumn tail tail}
        {xinn_4 4 0.35 4 dn sumn tail tail} {xinp_4 4 0.35 4 dp sump tail tail}
        {xdummy_2 4 0.35 2 tail tail tail tail}
    }
    tail pmos {
        {xtail 4 0.5 36 tail vtail vdd vdd}
    }
    booster_sources pmos {
        {xrnsrc 4 0.5 1 rnt vtail vdd vdd} {xbnt 4 0.5 8 bnt vtail vdd vdd}
        {xbpsp 4 0.5 8 fdp vtail vdd vdd} {xrpsrc 4 0.5 1 vrefp vtail vdd vdd}
        {xbnlp 4 1 2 gcnp bnm vdd vdd} {xbnlr 4 1 4 bnm bnm vdd vdd}
        {xbnln 4 1 2 gcnn bnm vdd vdd}
    }
    fold_sources pmos {
        {xbpsr 4 0.5 16 fdr vtail vdd vdd} {xbpsn 4 0.5 8 fdn vtail vdd vdd}
    }
    booster_cascodes pmos {
        {xbpcp 4 0.5 6 gcpp vcascp fdp fdp} {xbpcr 4 0.5 12 bpm vcascp fdr fdr}
        {xbpcn 4 0.5 6 gcpn vcascp fdn fdn}
    }
    booster_inputs pmos {
        {xrprep 4 0.5 3 vss vcascp vrefp vrefp} {xbnip 4 0.5 2 fnp np bnt bnt}
        {xbnir 4 0.5 4 fnr vrefn bnt bnt} {xbnin 4 0.5 2 fnn nn bnt bnt}
    }
}

# capacitors, bottom to top: {name side top bottom}
set capacitors {
    {xcop 11.5 outp vss} {xccp 12 cmfb outp} {xccn 12 cmfb outn} {xcon 11.5 outn vss}
    {xcsp 9 bsp tsp} {xcsn 9 bsn tsn}
    {xcbnp 11.5 gcnp vss} {xcbnn 11.5 gcnn vss} {xcbpp 15 gcpp vdd} {xcbpn 15 gcpn vdd}
}

# trunks, left to right, with their widths
set trunk_order {
    vss 1.2 sump 0.3 sumn 0.3 vocm 0.3 cma 0.3 cmb 0.3 vtail 0.3 vcascp 0.3 vcascn 0.3 vload 0.3
    outp 0.3 outn 0.3 cmfb 0.3 tsp 0.3 tsn 0.3 bsp 0.3 bsn 0.3 cmab 0.3 cmbb 0.3
    np 0.3 nn 0.3 gcnp 0.3 gcnn 0.3 gcpp 0.3 gcpn 0.3 dp 0.3 dn 0.3 tail 0.3
    fnp 0.3 fnn 0.3 fnr 0.3 bnm 0.3 rnt 0.3 vrefn 0.3 vrefp 0.3 bpt 0.3 bpm 0.3
    fdp 0.3 fdn 0.3 fdr 0.3 bnt 0.3 vdd 1.2
}
set ports {vdd vss sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload}

set track_pitch 0.56
set piece_gap 0.45
set well_gap 4.0

# place the pieces of every band
# Each band records its track nets and the points that land on each track.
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

    # diffusion bottom of the band, clear of the band below and its well
    set low [expr {$previous_top + $track_pitch + 1.3 + $track_pitch * ([llength $drains] - 1)}]
    set bottom [expr {max($low, $previous_well_top + 3.16)}]
    set bottom [on_grid $bottom]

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
    dict set band_type $band $type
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

# capacitors beside the channel
# The bottom plate (metal5) runs to its trunk at the foot of the capacitor,
# and the top plate (TopMetal1) drops to metal5 on the left through TopVia1.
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
gds write ota.gds
quit -noprompt
