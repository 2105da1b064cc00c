* OTA readout loop with the resonator's switches, capture bank and the next section's C1
.subckt readout vdd vss sump sumn fbp fbn outp outn vsum vocm vtail vcascp vcascn vload
+ read phie t0 t1 t2 t3 t4 params: hold=1 refresh=0

* fbp and fbn are the summing-side terminals of the readout switches. A deck ties them to
* sump and sumn, or breaks the loop there.
xota vdd vss sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload ota

* CMFB phases, the phase decoder's gates
* With refresh=0 (the default) their input sits low, so cma stays high and the CMFB stays in
* its amplifying phase, as the small-signal decks need. With refresh=1 it follows phie_b,
* and cma is high while phie is high and cmb while it is low.
.param rphase={refresh > 0 ? 1 : 1e15} rheld={refresh > 0 ? 1e15 : 1}
rcm_phase phie_b cm_phie_b {rphase} noisy=0
rcm_held vss cm_phie_b {rheld} noisy=0
xcma_gate cma_raw cm_phie_b cmb_late vdd vss sg13g2_nor2_1
xcmb_gate cmb_raw cm_phie cma_late vdd vss sg13g2_nor2_1
xcm_phie cm_phie cm_phie_b vdd vss sg13g2_inv_1
xcma_delay1 cma_delay cma_raw vdd vss sg13g2_dlygate4sd3_1
xcma_delay2 cma_late cma_delay vdd vss sg13g2_dlygate4sd2_1
xcmb_delay1 cmb_delay cmb_raw vdd vss sg13g2_dlygate4sd3_1
xcmb_delay2 cmb_late cmb_delay vdd vss sg13g2_dlygate4sd2_1
xcma cma cma_raw vdd vss sg13g2_buf_2
xcmb cmb cmb_raw vdd vss sg13g2_buf_2

* switch drives, the phase decoder's gates
* read is the slot phase of the path being read and phie the early phase. Bank 0 is read
* and bank 1 of the next path captures, so the bank inputs of the NOR gates sit low.
xread_b read_b read vdd vss sg13g2_inv_1
xphie_b phie_b phie vdd vss sg13g2_inv_1
xdrive_read1 read1 read_b vdd vss sg13g2_inv_2
xdrive_read1_0 read1_0 read_b vss vdd vss sg13g2_nor2_2
xdrive_select select read_b vss vdd vss sg13g2_nor2_2
xdrive_capture capture phie_b vdd vss sg13g2_inv_4
xdrive_store store phie_b vss vss vdd vss sg13g2_nor3_1
xdrive_sample sample read_b vss vdd vss sg13g2_nor2_1
xdrive_track track read_b vdd vss sg13g2_inv_2
xdrive_early early phie_b vdd vss sg13g2_inv_4

* C1 with its trim array
xc1_p c1_sum_p c1_in_p cap_cmim w=12.275u l=12.275u
xc1_n c1_sum_n c1_in_n cap_cmim w=12.275u l=12.275u
xtrim_p c1_in_p c1_sum_p t0 t1 t2 t3 t4 vss trim_array
xtrim_n c1_in_n c1_sum_n t0 t1 t2 t3 t4 vss trim_array

* idle trim units
* A unit whose bit is off floats behind its switch, so only leakage sets it at DC, and the
* offset deck found no operating point for one mismatch sample. 1 Gohm across each switch
* sets the node at DC. With the unit capacitors it has a time constant of 6 to 50 us.
rtrim0_p xtrim_p.node0 c1_sum_p 1e9 noisy=0
rtrim1_p xtrim_p.node1 c1_sum_p 1e9 noisy=0
rtrim2_p xtrim_p.node2 c1_sum_p 1e9 noisy=0
rtrim3_p xtrim_p.node3 c1_sum_p 1e9 noisy=0
rtrim0_n xtrim_n.node0 c1_sum_n 1e9 noisy=0
rtrim1_n xtrim_n.node1 c1_sum_n 1e9 noisy=0
rtrim2_n xtrim_n.node2 c1_sum_n 1e9 noisy=0
rtrim3_n xtrim_n.node3 c1_sum_n 1e9 noisy=0

* C1 readout
xread_sum_p c1_sum_p read1 fbp vss sg13_lv_nmos w=5u l=0.13u
xread_sum_n c1_sum_n read1 fbn vss sg13_lv_nmos w=5u l=0.13u
xread_out_p vdd vss outp c1_in_p read1 boot_switch
xread_out_n vdd vss outn c1_in_n read1 boot_switch

* C2 bank being read
xc2_p c2_sum_p c2_out_p cap_cmim w=34.7u l=34.7u
xc2_n c2_sum_n c2_out_n cap_cmim w=34.7u l=34.7u
xread_sum_p_0 c2_sum_p read1_0 fbp vss sg13_lv_nmos w=8u l=0.13u
xread_sum_n_0 c2_sum_n read1_0 fbn vss sg13_lv_nmos w=8u l=0.13u
xread_out_p_0 vdd vss outp c2_out_p read1_0 boot_switch
xread_out_n_0 vdd vss outn c2_out_n read1_0 boot_switch

* capture bank, the p plate on outn through the store switch and the bus
xcapture_bank_p capture_sum_p capture_out_p cap_cmim w=34.7u l=34.7u
xcapture_bank_n capture_sum_n capture_out_n cap_cmim w=34.7u l=34.7u
xstore_p vdd vss outn bus_p store boot_switch
xstore_n vdd vss outp bus_n store boot_switch
xselect_out_p vdd vss bus_p capture_out_p select boot_switch
xselect_out_n vdd vss bus_n capture_out_n select boot_switch
xselect_sum_p capture_sum_p select capture_p vss sg13_lv_nmos w=8u l=0.13u
xselect_sum_n capture_sum_n select capture_n vss sg13_lv_nmos w=8u l=0.13u
xcapture_p capture_p capture vsum vss sg13_lv_nmos w=16u l=0.13u
xcapture_n capture_n capture vsum vss sg13_lv_nmos w=16u l=0.13u

* next section's C1 at the reset code, tracking until phie falls
xnext_input_p vdd vss outp next_in_p sample boot_switch
xnext_input_n vdd vss outn next_in_n sample boot_switch
xnext_c1_p next_sum_p next_in_p cap_cmim w=14.8u l=14.8u
xnext_c1_n next_sum_n next_in_n cap_cmim w=14.8u l=14.8u
xnext_track_p next_sum_p track next_early_p vss sg13_lv_nmos w=5u l=0.13u
xnext_track_n next_sum_n track next_early_n vss sg13_lv_nmos w=5u l=0.13u
xnext_early_p next_early_p early vsum vss sg13_lv_nmos w=10u l=0.13u
xnext_early_n next_early_n early vsum vss sg13_lv_nmos w=10u l=0.13u

* estimated wire loads
* summing nets: eight idle readout switches, idle trim arrays and bank plates, OTA gates
xwire_sump sump vss cparasitic c=200f
xwire_sumn sumn vss cparasitic c=200f
* output nets: idle readout and store switches, the comparator divider's wiring and the run to the next section
xwire_outp outp vss cparasitic c=100f
xwire_outn outn vss cparasitic c=100f
* capture buses and capture nodes, six selects each
xwire_bus_p bus_p vss cparasitic c=15f
xwire_bus_n bus_n vss cparasitic c=15f
xwire_capture_p capture_p vss cparasitic c=10f
xwire_capture_n capture_n vss cparasitic c=10f
* C1 and C2 bottom plates, about 6 aF per square micron
xplate_c1_p c1_in_p vss cparasitic c=2f
xplate_c1_n c1_in_n vss cparasitic c=2f
xplate_c2_p c2_out_p vss cparasitic c=7f
xplate_c2_n c2_out_n vss cparasitic c=7f
xplate_capture_p capture_out_p vss cparasitic c=7f
xplate_capture_n capture_out_n vss cparasitic c=7f
xplate_next_p next_in_p vss cparasitic c=2f
xplate_next_n next_in_n vss cparasitic c=2f

* boost capacitor charge
* An operating point cannot hold the charge of a boost capacitor, which would leave every
* bootstrapped gate near vdd and the switches almost off at ss_cold. With hold=1 (the default)
* each boost node is held at v(a) + 0.8 vdd, the level the cell is sized for, through 1 Gohm,
* which is open above a few kHz and moves a boost node by well under 1 mV in a slot of a
* transient. Without it (hold=0) the settling deck stopped at t = 0 at ff_hot.
.param rhold={hold > 0 ? 1e9 : 1e15}
bhold_read_out_p hold_read_out_p vss v = v(outp) + 0.8 * v(vdd, vss)
bhold_read_out_n hold_read_out_n vss v = v(outn) + 0.8 * v(vdd, vss)
bhold_store_p hold_store_p vss v = v(outn) + 0.8 * v(vdd, vss)
bhold_store_n hold_store_n vss v = v(outp) + 0.8 * v(vdd, vss)
bhold_select_out_p hold_select_out_p vss v = v(bus_p) + 0.8 * v(vdd, vss)
bhold_select_out_n hold_select_out_n vss v = v(bus_n) + 0.8 * v(vdd, vss)
bhold_next_input_p hold_next_input_p vss v = v(outp) + 0.8 * v(vdd, vss)
bhold_next_input_n hold_next_input_n vss v = v(outn) + 0.8 * v(vdd, vss)
rhold_read_out_p hold_read_out_p xread_out_p.top {rhold} noisy=0
rhold_read_out_n hold_read_out_n xread_out_n.top {rhold} noisy=0
rhold_read_out_p_0 hold_read_out_p xread_out_p_0.top {rhold} noisy=0
rhold_read_out_n_0 hold_read_out_n xread_out_n_0.top {rhold} noisy=0
rhold_store_p hold_store_p xstore_p.top {rhold} noisy=0
rhold_store_n hold_store_n xstore_n.top {rhold} noisy=0
rhold_select_out_p hold_select_out_p xselect_out_p.top {rhold} noisy=0
rhold_select_out_n hold_select_out_n xselect_out_n.top {rhold} noisy=0
rhold_next_input_p hold_next_input_p xnext_input_p.top {rhold} noisy=0
rhold_next_input_n hold_next_input_n xnext_input_n.top {rhold} noisy=0
.ends readout
