* slot-phase decoder: bank toggle and every switch drive of the track-and-hold and resonator
.subckt phase_decoder vdd vss phi1 phi2 phi3 phie mute quench kick
+ early capture track1 track2 track3 sample1 sample2 sample3 mute_short1 mute_short2 mute_short3
+ read1 read2 read3 read1_0 read1_1 read2_0 read2_1 read3_0 read3_1
+ select1_0 select1_1 select2_0 select2_1 select3_0 select3_1
+ store clear kick_taps cma cmb bank

* input inverters, one small load on each clock line
xin_phi1 phi1_b phi1 vdd vss sg13g2_inv_1
xin_phi2 phi2_b phi2 vdd vss sg13g2_inv_1
xin_phi3 phi3_b phi3 vdd vss sg13g2_inv_1
xin_phie phie_b phie vdd vss sg13g2_inv_1
xin_mute mute_b mute vdd vss sg13g2_inv_1
xin_mute2 mute_true mute_b vdd vss sg13g2_inv_1

* bank toggle
* It is clocked by the fall of phi3, so the bank bit moves inside the gap before phi1,
* one flop delay after every phi3 gate has closed. Either start state is valid.
xbank_flop bank bank_n phi3_b bank_n vdd vdd vss sg13g2_dfrbp_2

* early and capture switches
xearly early phie_b vdd vss sg13g2_inv_4
xcapture capture phie_b vdd vss sg13g2_inv_4

* tracking, path j samples in the slot of path j - 1
xtrack1 track1 phi3_b vdd vss sg13g2_inv_2
xsample1 sample1 phi3_b mute_true vdd vss sg13g2_nor2_1
xmute_short1 mute_short1 phi3_b mute_b vdd vss sg13g2_nor2_1
xtrack2 track2 phi1_b vdd vss sg13g2_inv_2
xsample2 sample2 phi1_b mute_true vdd vss sg13g2_nor2_1
xmute_short2 mute_short2 phi1_b mute_b vdd vss sg13g2_nor2_1
xtrack3 track3 phi2_b vdd vss sg13g2_inv_2
xsample3 sample3 phi2_b mute_true vdd vss sg13g2_nor2_1
xmute_short3 mute_short3 phi2_b mute_b vdd vss sg13g2_nor2_1

* readout, C1 of path j and its bank b
xread1 read1 phi1_b vdd vss sg13g2_inv_2
xread1_0 read1_0 phi1_b bank vdd vss sg13g2_nor2_2
xread1_1 read1_1 phi1_b bank_n vdd vss sg13g2_nor2_2
xread2 read2 phi2_b vdd vss sg13g2_inv_2
xread2_0 read2_0 phi2_b bank vdd vss sg13g2_nor2_2
xread2_1 read2_1 phi2_b bank_n vdd vss sg13g2_nor2_2
xread3 read3 phi3_b vdd vss sg13g2_inv_2
xread3_0 read3_0 phi3_b bank vdd vss sg13g2_nor2_2
xread3_1 read3_1 phi3_b bank_n vdd vss sg13g2_nor2_2

* capture, the bank that path j reads four slots later
* Paths 2 and 3 take bank not b in the slot before theirs, path 1 takes bank b in the phi3 slot.
xselect1_0 select1_0 phi3_b bank vdd vss sg13g2_nor2_2
xselect1_1 select1_1 phi3_b bank_n vdd vss sg13g2_nor2_2
xselect2_0 select2_0 phi1_b bank_n vdd vss sg13g2_nor2_2
xselect2_1 select2_1 phi1_b bank vdd vss sg13g2_nor2_2
xselect3_0 select3_0 phi2_b bank_n vdd vss sg13g2_nor2_2
xselect3_1 select3_1 phi2_b bank vdd vss sg13g2_nor2_2

* capture bus modes, quench ahead of kick
* The bus switches close only while phie is high. Their boosters then recharge in every slot,
* and the search controls, which move after phie falls, never switch a bus that is in use.
xquench_n quench_n quench vdd vss sg13g2_inv_1
xkick_n kick_n kick vdd vss sg13g2_inv_1
xstore store phie_b quench kick vdd vss sg13g2_nor3_1
xclear clear phie_b quench_n vdd vss sg13g2_nor2_1
xkick_taps kick_taps phie_b kick_n quench vdd vss sg13g2_nor3_1

* CMFB phases, cma while phie is high and cmb while it is low
* The delay cells in the cross-coupling set the gap, at least 0.5 ns at ff hot.
xcma_gate cma_raw phie_b cmb_late vdd vss sg13g2_nor2_1
xcmb_gate cmb_raw phie_true cma_late vdd vss sg13g2_nor2_1
xphie_true phie_true phie_b vdd vss sg13g2_inv_1
xcma_delay1 cma_delay cma_raw vdd vss sg13g2_dlygate4sd3_1
xcma_delay2 cma_late cma_delay vdd vss sg13g2_dlygate4sd2_1
xcmb_delay1 cmb_delay cmb_raw vdd vss sg13g2_dlygate4sd3_1
xcmb_delay2 cmb_late cmb_delay vdd vss sg13g2_dlygate4sd2_1
xcma cma cma_raw vdd vss sg13g2_buf_2
xcmb cmb cmb_raw vdd vss sg13g2_buf_2
.ends phase_decoder
