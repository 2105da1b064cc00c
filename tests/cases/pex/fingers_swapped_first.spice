* Test input for scripts/ota_pex.tcl: the fingers of fingers.spice with the swapped one first.
.subckt cell vdd out in other
X1 vdd in out vdd sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=4u l=0.5u
X0 out in vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.5u
X2 out in vdd vdd sg13_lv_pmos ad=2p pd=3u as=4p ps=5u w=4u l=0.5u
.ends
