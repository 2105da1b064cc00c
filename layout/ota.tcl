# Curlew-IF OTA layout, run in Magic with the kit's magicrc (scripts/layout.tcl)

# The devices come from the kit's generators and sit in horizontal bands. Each
# band has one metal3 track for every net that it uses: source and drain nets
# below the band, reached by metal2 strips, and gate nets above it, reached by
# metal1 from the gate bar. Every track runs right to the net's metal4 trunk in
# the channel beside the bands, and the capacitors reach the trunks on metal5.

source [file join [file dirname [file normalize [info script]]] draw.tcl]
start_cell ota .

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

foreach {band type pieces} $bands { place_band $band $type $pieces }
set channel_right [place_trunks $trunk_order [expr {$band_right + 2.0}]]
run_tracks
place_capacitors $capacitors [expr {$channel_right + 4.0}]
draw_trunks $ports
finish_cell ota.gds
