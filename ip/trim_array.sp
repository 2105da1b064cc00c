* binary damping trim, 1.96 um square cap_cmim units switched on the summing plate
.subckt trim_array plate sum t0 t1 t2 t3 t4 vss

* The unit is 1.96 um square, so that with its drawn wiring one step is about 6.45 fF,
* inside the narrow window that the LSB and range rows leave.
* Bits 2 to 4 have one switch piece under each half of the array. Every switch is 0.15 um
* wide for each unit it serves, so every node settles with the same time constant.
* The unit top plate (PLUS) faces the switch, so the plate with the larger parasitic
* hangs on the driven input plate of C1.

* bit 0, 1 unit
xunit0_0 node0 plate cap_cmim w=1.96u l=1.96u
xswitch0 node0 t0 sum vss sg13_lv_nmos w=0.15u l=0.13u

* bit 1, 2 units
xunit1_0 node1 plate cap_cmim w=1.96u l=1.96u
xunit1_1 node1 plate cap_cmim w=1.96u l=1.96u
xswitch1 node1 t1 sum vss sg13_lv_nmos w=0.3u l=0.13u

* bit 2, 4 units
xunit2_0 node2 plate cap_cmim w=1.96u l=1.96u
xunit2_1 node2 plate cap_cmim w=1.96u l=1.96u
xunit2_2 node2 plate cap_cmim w=1.96u l=1.96u
xunit2_3 node2 plate cap_cmim w=1.96u l=1.96u
xswitch2_1 node2 t2 sum vss sg13_lv_nmos w=0.3u l=0.13u
xswitch2_2 node2 t2 sum vss sg13_lv_nmos w=0.3u l=0.13u

* bit 3, 8 units
xunit3_0 node3 plate cap_cmim w=1.96u l=1.96u
xunit3_1 node3 plate cap_cmim w=1.96u l=1.96u
xunit3_2 node3 plate cap_cmim w=1.96u l=1.96u
xunit3_3 node3 plate cap_cmim w=1.96u l=1.96u
xunit3_4 node3 plate cap_cmim w=1.96u l=1.96u
xunit3_5 node3 plate cap_cmim w=1.96u l=1.96u
xunit3_6 node3 plate cap_cmim w=1.96u l=1.96u
xunit3_7 node3 plate cap_cmim w=1.96u l=1.96u
xswitch3_1 node3 t3 sum vss sg13_lv_nmos w=0.6u l=0.13u
xswitch3_2 node3 t3 sum vss sg13_lv_nmos w=0.6u l=0.13u

* bit 4, 16 units, the reset code
xunit4_0 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_1 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_2 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_3 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_4 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_5 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_6 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_7 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_8 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_9 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_10 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_11 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_12 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_13 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_14 node4 plate cap_cmim w=1.96u l=1.96u
xunit4_15 node4 plate cap_cmim w=1.96u l=1.96u
xswitch4_1 node4 t4 sum vss sg13_lv_nmos w=1.2u l=0.13u
xswitch4_2 node4 t4 sum vss sg13_lv_nmos w=1.2u l=0.13u

.ends trim_array
