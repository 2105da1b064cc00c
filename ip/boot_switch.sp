* bootstrapped nMOS switch, gate at v(a) + vdd while en is high
.subckt boot_switch vdd vss a b en

* enable inverters
* minimum sizes, each drives a few small gates
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
* The bottom-plate reset lets go about 0.2 ns late (weak, long pull-down), so the plate is
* held while the gate charges. Released early, it is pulled to -0.27 V at tt.
xlatep enb_late en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlaten enb_late en vss vss sg13_lv_nmos w=0.15u l=2u

* main switch
* 4 um for about 350 ohm across 0.28 to 0.80 V at ss cold (360 ohm drawn)
xmain a gate b vss sg13_lv_nmos w=4u l=0.13u

* boost capacitor, top plate on the boosted node
* 10 um, about 150 fF, four times the drawn gate node with its wiring, so the gate gets
* more than 0.8 vdd
xboost top bot cap_cmim w=10u l=10u

* recharge while off
* 1.5 um charger and 2 um reset, so the boost capacitor is back within 1% of vdd 1.9 ns
* after en falls at ss hot, inside the 3 ns that phie is low. The wider reset also keeps the
* bottom plate within 0.1 V of ground while the gate charges.
* The charger and top switch have their wells on the boosted node, so their drains
* never forward bias.
xcharge vdd gate top top sg13_lv_pmos w=1.5u l=0.13u
xbotrst bot enb_late vss vss sg13_lv_nmos w=2u l=0.13u

* connect while on
* 2 um, the drawn gate node (about 30 fF) reaches 90% in 0.35 ns at tt and 0.5 ns at ss hot
xtop gate ctl top top sg13_lv_pmos w=2u l=0.13u
xbotin a gate bot vss sg13_lv_nmos w=2u l=0.13u
* 0.5 um, these only move the gate of the top switch
xctlup ctl en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xctldn ctl en bot vss sg13_lv_nmos w=0.5u l=0.13u
xctltrk ctl gate bot vss sg13_lv_nmos w=0.5u l=0.13u

* gate discharge
* The cascode source is pulled to vdd while on, so it never has more than v(a) across it.
* The 0.3 um pull-down discharges the gate in about 0.3 ns, slow enough that the cascode
* source does not reach ground while the gate is still high.
* Its turn-off transient still goes above vdd, to 1.40 V on the schematic at ss cold and
* 1.21 V on the drawn switch, whose wiring holds the gate lower.
xcascode gate vdd mid vss sg13_lv_nmos w=1u l=0.13u
xoff mid enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmidup mid enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends boot_switch
