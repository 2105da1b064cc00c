* Test input for scripts/ota_pex.tcl: two subcircuits, where the script expects one flat cell.
.subckt a vdd out in
X0 out in vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.5u
.ends
.subckt b vdd out in
X0 out in vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.5u
.ends
