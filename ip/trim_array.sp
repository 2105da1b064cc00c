* binary damping trim, 2 x 2 um cap_cmim units switched on the summing plate
.subckt trim_array plate sum t0 t1 t2 t3 t4 vss

* Switch widths scale with the units so every bit settles within 0.2 ns at ss cold.
* The unit top plate (PLUS) faces the switch, so the plate with the larger parasitic
* hangs on the driven input plate of C1.

* bit 0, 1 unit
xunit0_0 node0 plate cap_cmim w=2u l=2u
xswitch0 node0 t0 sum vss sg13_lv_nmos w=0.3u l=0.13u

* bit 1, 2 units
xunit1_0 node1 plate cap_cmim w=2u l=2u
xunit1_1 node1 plate cap_cmim w=2u l=2u
xswitch1 node1 t1 sum vss sg13_lv_nmos w=0.3u l=0.13u

* bit 2, 4 units
xunit2_0 node2 plate cap_cmim w=2u l=2u
xunit2_1 node2 plate cap_cmim w=2u l=2u
xunit2_2 node2 plate cap_cmim w=2u l=2u
xunit2_3 node2 plate cap_cmim w=2u l=2u
xswitch2 node2 t2 sum vss sg13_lv_nmos w=0.5u l=0.13u

* bit 3, 8 units
xunit3_0 node3 plate cap_cmim w=2u l=2u
xunit3_1 node3 plate cap_cmim w=2u l=2u
xunit3_2 node3 plate cap_cmim w=2u l=2u
xunit3_3 node3 plate cap_cmim w=2u l=2u
xunit3_4 node3 plate cap_cmim w=2u l=2u
xunit3_5 node3 plate cap_cmim w=2u l=2u
xunit3_6 node3 plate cap_cmim w=2u l=2u
xunit3_7 node3 plate cap_cmim w=2u l=2u
xswitch3 node3 t3 sum vss sg13_lv_nmos w=1u l=0.13u

* bit 4, 16 units, the reset code
xunit4_0 node4 plate cap_cmim w=2u l=2u
xunit4_1 node4 plate cap_cmim w=2u l=2u
xunit4_2 node4 plate cap_cmim w=2u l=2u
xunit4_3 node4 plate cap_cmim w=2u l=2u
xunit4_4 node4 plate cap_cmim w=2u l=2u
xunit4_5 node4 plate cap_cmim w=2u l=2u
xunit4_6 node4 plate cap_cmim w=2u l=2u
xunit4_7 node4 plate cap_cmim w=2u l=2u
xunit4_8 node4 plate cap_cmim w=2u l=2u
xunit4_9 node4 plate cap_cmim w=2u l=2u
xunit4_10 node4 plate cap_cmim w=2u l=2u
xunit4_11 node4 plate cap_cmim w=2u l=2u
xunit4_12 node4 plate cap_cmim w=2u l=2u
xunit4_13 node4 plate cap_cmim w=2u l=2u
xunit4_14 node4 plate cap_cmim w=2u l=2u
xunit4_15 node4 plate cap_cmim w=2u l=2u
xswitch4 node4 t4 sum vss sg13_lv_nmos w=2u l=0.13u

.ends trim_array
