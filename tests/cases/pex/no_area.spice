* Test input for scripts/ota_pex.tcl: a finger without its drain area, which must fail.
.subckt cell vdd out in
X0 out in vdd vdd sg13_lv_pmos pd=2u as=3p ps=4u w=4u l=0.5u
.ends
