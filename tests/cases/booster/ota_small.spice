* booster inputs on np, nn, dp and dn, one of them on a continuation line
.subckt bias vdd vss np
xkeep np np vss vss sg13_lv_nmos w=1u l=1u
.ends bias
.subckt ota vdd vss sump sumn outp outn
xcnp outp gcnp np vss sg13_lv_nmos w=48u l=0.5u ng=12
xbnip fnp np bnt bnt sg13_lv_pmos w=8u l=0.5u ng=2
xbnin fnn nn bnt bnt
+ sg13_lv_pmos w=8u l=0.5u ng=2
xbpip fdp dp bpt vss sg13_lv_nmos w=8u l=0.5u ng=2
xbpin fdn dn bpt vss sg13_lv_nmos w=8u l=0.5u ng=2
xbpin_2 fdn dn bpt vss sg13_lv_nmos w=8u l=0.5u ng=2
.ends ota
