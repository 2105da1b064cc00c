* no gate on dn
.subckt ota vdd vss sump sumn outp outn
xbnip fnp np bnt bnt sg13_lv_pmos w=8u l=0.5u ng=2
xbnin fnn nn bnt bnt sg13_lv_pmos w=8u l=0.5u ng=2
xbpip fdp dp bpt vss sg13_lv_nmos w=8u l=0.5u ng=2
xbpin fdn dp bpt vss sg13_lv_nmos w=8u l=0.5u ng=2
.ends ota
