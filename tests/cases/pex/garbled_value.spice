* Test input for scripts/ota_pex.tcl: an unreadable width, which must fail.
.subckt cell vdd out in
X0 out in vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4x l=0.5u
.ends
