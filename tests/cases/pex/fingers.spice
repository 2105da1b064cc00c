* Test input for scripts/ota_pex.tcl: three fingers of one pMOS, the second with source and
* drain the other way round, one finger with another gate, and a capacitor.
.subckt cell vdd out in other
X0 out in vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.5u
X1 vdd in out vdd sg13_lv_pmos ad=5p pd=6u as=7p ps=8u
+ w=4u l=0.5u
X2 out in vdd vdd sg13_lv_pmos ad=2p pd=3u as=4p ps=5u w=4u l=0.5u
X3 out other vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=4u l=0.5u
X4 out vdd cap_cmim l=12u w=12u
C0 out vdd 1.5f
.ends
