* three-path resonator, C1 with trim and two C2 banks per path and side, one shared OTA
.subckt resonator vdd vss outp outn sump sumn vsum vkp vkn
+ c1_in_p1 c1_in_n1 c1_in_p2 c1_in_n2 c1_in_p3 c1_in_n3
+ c1_sum_p1 c1_sum_n1 c1_sum_p2 c1_sum_n2 c1_sum_p3 c1_sum_n3
+ t0 t1 t2 t3 t4 read1 read2 read3
+ read1_0 read1_1 read2_0 read2_1 read3_0 read3_1
+ select1_0 select1_1 select2_0 select2_1 select3_0 select3_1
+ store clear kick capture

* Every capacitor has its top plate (PLUS) on the summing side, away from the driven nets.
* C1 is 12.275 um square (228.0 fF), so with the drawn trim array at the reset code it is
* 332.1 fF against 1811.7 fF of C2 and a = 0.8451 at tt.
* C2 is 34.7 um square, 1811.7 fF.

* path 1, C1
xc1_p1 c1_sum_p1 c1_in_p1 cap_cmim w=12.275u l=12.275u
xc1_n1 c1_sum_n1 c1_in_n1 cap_cmim w=12.275u l=12.275u
xtrim_p1 c1_in_p1 c1_sum_p1 t0 t1 t2 t3 t4 vss trim_array
xtrim_n1 c1_in_n1 c1_sum_n1 t0 t1 t2 t3 t4 vss trim_array

* path 1, C1 readout
* 5 um, 350 ohm at ss cold
xread_sum_p1 c1_sum_p1 read1 sump vss sg13_lv_nmos w=5u l=0.13u
xread_sum_n1 c1_sum_n1 read1 sumn vss sg13_lv_nmos w=5u l=0.13u
xread_out_p1 vdd vss outp c1_in_p1 read1 boot_switch
xread_out_n1 vdd vss outn c1_in_n1 read1 boot_switch

* path 1, bank 0
xc2_p1_0 c2_sum_p1_0 c2_out_p1_0 cap_cmim w=34.7u l=34.7u
xc2_n1_0 c2_sum_n1_0 c2_out_n1_0 cap_cmim w=34.7u l=34.7u

* path 1, bank 0, readout
* 8 um, 200 ohm at ss cold
xread_sum_p1_0 c2_sum_p1_0 read1_0 sump vss sg13_lv_nmos w=8u l=0.13u
xread_sum_n1_0 c2_sum_n1_0 read1_0 sumn vss sg13_lv_nmos w=8u l=0.13u
xread_out_p1_0 vdd vss outp c2_out_p1_0 read1_0 boot_switch
xread_out_n1_0 vdd vss outn c2_out_n1_0 read1_0 boot_switch

* path 1, bank 0, capture
* 8 um on the summing side, the bootstrapped select on the output side
xselect_sum_p1_0 c2_sum_p1_0 select1_0 capture_p vss sg13_lv_nmos w=8u l=0.13u
xselect_sum_n1_0 c2_sum_n1_0 select1_0 capture_n vss sg13_lv_nmos w=8u l=0.13u
xselect_out_p1_0 vdd vss bus_p c2_out_p1_0 select1_0 boot_switch
xselect_out_n1_0 vdd vss bus_n c2_out_n1_0 select1_0 boot_switch

* path 1, bank 1
xc2_p1_1 c2_sum_p1_1 c2_out_p1_1 cap_cmim w=34.7u l=34.7u
xc2_n1_1 c2_sum_n1_1 c2_out_n1_1 cap_cmim w=34.7u l=34.7u

* path 1, bank 1, readout
xread_sum_p1_1 c2_sum_p1_1 read1_1 sump vss sg13_lv_nmos w=8u l=0.13u
xread_sum_n1_1 c2_sum_n1_1 read1_1 sumn vss sg13_lv_nmos w=8u l=0.13u
xread_out_p1_1 vdd vss outp c2_out_p1_1 read1_1 boot_switch
xread_out_n1_1 vdd vss outn c2_out_n1_1 read1_1 boot_switch

* path 1, bank 1, capture
xselect_sum_p1_1 c2_sum_p1_1 select1_1 capture_p vss sg13_lv_nmos w=8u l=0.13u
xselect_sum_n1_1 c2_sum_n1_1 select1_1 capture_n vss sg13_lv_nmos w=8u l=0.13u
xselect_out_p1_1 vdd vss bus_p c2_out_p1_1 select1_1 boot_switch
xselect_out_n1_1 vdd vss bus_n c2_out_n1_1 select1_1 boot_switch

* path 2, C1
xc1_p2 c1_sum_p2 c1_in_p2 cap_cmim w=12.275u l=12.275u
xc1_n2 c1_sum_n2 c1_in_n2 cap_cmim w=12.275u l=12.275u
xtrim_p2 c1_in_p2 c1_sum_p2 t0 t1 t2 t3 t4 vss trim_array
xtrim_n2 c1_in_n2 c1_sum_n2 t0 t1 t2 t3 t4 vss trim_array

* path 2, C1 readout
* 5 um, 350 ohm at ss cold
xread_sum_p2 c1_sum_p2 read2 sump vss sg13_lv_nmos w=5u l=0.13u
xread_sum_n2 c1_sum_n2 read2 sumn vss sg13_lv_nmos w=5u l=0.13u
xread_out_p2 vdd vss outp c1_in_p2 read2 boot_switch
xread_out_n2 vdd vss outn c1_in_n2 read2 boot_switch

* path 2, bank 0
xc2_p2_0 c2_sum_p2_0 c2_out_p2_0 cap_cmim w=34.7u l=34.7u
xc2_n2_0 c2_sum_n2_0 c2_out_n2_0 cap_cmim w=34.7u l=34.7u

* path 2, bank 0, readout
xread_sum_p2_0 c2_sum_p2_0 read2_0 sump vss sg13_lv_nmos w=8u l=0.13u
xread_sum_n2_0 c2_sum_n2_0 read2_0 sumn vss sg13_lv_nmos w=8u l=0.13u
xread_out_p2_0 vdd vss outp c2_out_p2_0 read2_0 boot_switch
xread_out_n2_0 vdd vss outn c2_out_n2_0 read2_0 boot_switch

* path 2, bank 0, capture
xselect_sum_p2_0 c2_sum_p2_0 select2_0 capture_p vss sg13_lv_nmos w=8u l=0.13u
xselect_sum_n2_0 c2_sum_n2_0 select2_0 capture_n vss sg13_lv_nmos w=8u l=0.13u
xselect_out_p2_0 vdd vss bus_p c2_out_p2_0 select2_0 boot_switch
xselect_out_n2_0 vdd vss bus_n c2_out_n2_0 select2_0 boot_switch

* path 2, bank 1
xc2_p2_1 c2_sum_p2_1 c2_out_p2_1 cap_cmim w=34.7u l=34.7u
xc2_n2_1 c2_sum_n2_1 c2_out_n2_1 cap_cmim w=34.7u l=34.7u

* path 2, bank 1, readout
xread_sum_p2_1 c2_sum_p2_1 read2_1 sump vss sg13_lv_nmos w=8u l=0.13u
xread_sum_n2_1 c2_sum_n2_1 read2_1 sumn vss sg13_lv_nmos w=8u l=0.13u
xread_out_p2_1 vdd vss outp c2_out_p2_1 read2_1 boot_switch
xread_out_n2_1 vdd vss outn c2_out_n2_1 read2_1 boot_switch

* path 2, bank 1, capture
xselect_sum_p2_1 c2_sum_p2_1 select2_1 capture_p vss sg13_lv_nmos w=8u l=0.13u
xselect_sum_n2_1 c2_sum_n2_1 select2_1 capture_n vss sg13_lv_nmos w=8u l=0.13u
xselect_out_p2_1 vdd vss bus_p c2_out_p2_1 select2_1 boot_switch
xselect_out_n2_1 vdd vss bus_n c2_out_n2_1 select2_1 boot_switch

* path 3, C1
xc1_p3 c1_sum_p3 c1_in_p3 cap_cmim w=12.275u l=12.275u
xc1_n3 c1_sum_n3 c1_in_n3 cap_cmim w=12.275u l=12.275u
xtrim_p3 c1_in_p3 c1_sum_p3 t0 t1 t2 t3 t4 vss trim_array
xtrim_n3 c1_in_n3 c1_sum_n3 t0 t1 t2 t3 t4 vss trim_array

* path 3, C1 readout
* 5 um, 350 ohm at ss cold
xread_sum_p3 c1_sum_p3 read3 sump vss sg13_lv_nmos w=5u l=0.13u
xread_sum_n3 c1_sum_n3 read3 sumn vss sg13_lv_nmos w=5u l=0.13u
xread_out_p3 vdd vss outp c1_in_p3 read3 boot_switch
xread_out_n3 vdd vss outn c1_in_n3 read3 boot_switch

* path 3, bank 0
xc2_p3_0 c2_sum_p3_0 c2_out_p3_0 cap_cmim w=34.7u l=34.7u
xc2_n3_0 c2_sum_n3_0 c2_out_n3_0 cap_cmim w=34.7u l=34.7u

* path 3, bank 0, readout
xread_sum_p3_0 c2_sum_p3_0 read3_0 sump vss sg13_lv_nmos w=8u l=0.13u
xread_sum_n3_0 c2_sum_n3_0 read3_0 sumn vss sg13_lv_nmos w=8u l=0.13u
xread_out_p3_0 vdd vss outp c2_out_p3_0 read3_0 boot_switch
xread_out_n3_0 vdd vss outn c2_out_n3_0 read3_0 boot_switch

* path 3, bank 0, capture
xselect_sum_p3_0 c2_sum_p3_0 select3_0 capture_p vss sg13_lv_nmos w=8u l=0.13u
xselect_sum_n3_0 c2_sum_n3_0 select3_0 capture_n vss sg13_lv_nmos w=8u l=0.13u
xselect_out_p3_0 vdd vss bus_p c2_out_p3_0 select3_0 boot_switch
xselect_out_n3_0 vdd vss bus_n c2_out_n3_0 select3_0 boot_switch

* path 3, bank 1
xc2_p3_1 c2_sum_p3_1 c2_out_p3_1 cap_cmim w=34.7u l=34.7u
xc2_n3_1 c2_sum_n3_1 c2_out_n3_1 cap_cmim w=34.7u l=34.7u

* path 3, bank 1, readout
xread_sum_p3_1 c2_sum_p3_1 read3_1 sump vss sg13_lv_nmos w=8u l=0.13u
xread_sum_n3_1 c2_sum_n3_1 read3_1 sumn vss sg13_lv_nmos w=8u l=0.13u
xread_out_p3_1 vdd vss outp c2_out_p3_1 read3_1 boot_switch
xread_out_n3_1 vdd vss outn c2_out_n3_1 read3_1 boot_switch

* path 3, bank 1, capture
xselect_sum_p3_1 c2_sum_p3_1 select3_1 capture_p vss sg13_lv_nmos w=8u l=0.13u
xselect_sum_n3_1 c2_sum_n3_1 select3_1 capture_n vss sg13_lv_nmos w=8u l=0.13u
xselect_out_p3_1 vdd vss bus_p c2_out_p3_1 select3_1 boot_switch
xselect_out_n3_1 vdd vss bus_n c2_out_n3_1 select3_1 boot_switch

* capture buses
* The selected bank reaches its source through its own switch and the bus, so store, clear
* and kick need one switch per side instead of one per bank.
* Normal capture crosses the sides, so the p plate stores outn and the bank holds -Vout.
xstore_p vdd vss outn bus_p store boot_switch
xstore_n vdd vss outp bus_n store boot_switch
xclear vdd vss bus_p bus_n clear boot_switch
xkick_p vdd vss vkp bus_p kick boot_switch
xkick_n vdd vss vkn bus_n kick boot_switch

* capture switches, opened by the early phase ahead of the bank selects
* 16 um, 90 ohm at ss cold, in series with the 8 um selects for 1.8 pF
xcapture_p capture_p capture vsum vss sg13_lv_nmos w=16u l=0.13u
xcapture_n capture_n capture vsum vss sg13_lv_nmos w=16u l=0.13u

* estimated wire loads
* summing nets, nine readout switches and the OTA gates
xwire_sump sump vss cparasitic c=20f
xwire_sumn sumn vss cparasitic c=20f
* output nets, nine readout switches and the store switch across the array
xwire_outp outp vss cparasitic c=30f
xwire_outn outn vss cparasitic c=30f
* capture buses and capture nodes, six selects each
xwire_bus_p bus_p vss cparasitic c=15f
xwire_bus_n bus_n vss cparasitic c=15f
xwire_capture_p capture_p vss cparasitic c=10f
xwire_capture_n capture_n vss cparasitic c=10f
* C2 bottom plates to substrate, about 6 aF per square micron
xplate_p1_0 c2_out_p1_0 vss cparasitic c=7f
xplate_n1_0 c2_out_n1_0 vss cparasitic c=7f
xplate_p1_1 c2_out_p1_1 vss cparasitic c=7f
xplate_n1_1 c2_out_n1_1 vss cparasitic c=7f
xplate_p2_0 c2_out_p2_0 vss cparasitic c=7f
xplate_n2_0 c2_out_n2_0 vss cparasitic c=7f
xplate_p2_1 c2_out_p2_1 vss cparasitic c=7f
xplate_n2_1 c2_out_n2_1 vss cparasitic c=7f
xplate_p3_0 c2_out_p3_0 vss cparasitic c=7f
xplate_n3_0 c2_out_n3_0 vss cparasitic c=7f
xplate_p3_1 c2_out_p3_1 vss cparasitic c=7f
xplate_n3_1 c2_out_n3_1 vss cparasitic c=7f
* C1 bottom plates and the trim units under them
xplate_p1 c1_in_p1 vss cparasitic c=2f
xplate_n1 c1_in_n1 vss cparasitic c=2f
xplate_p2 c1_in_p2 vss cparasitic c=2f
xplate_n2 c1_in_n2 vss cparasitic c=2f
xplate_p3 c1_in_p3 vss cparasitic c=2f
xplate_n3 c1_in_n3 vss cparasitic c=2f
.ends resonator
