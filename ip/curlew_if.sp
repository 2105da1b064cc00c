* Curlew-IF section: track-and-hold, resonator, OTA, bias, comparator and phase decoder
* The levels above the leaf cells; the leaf cells come from the netlist that signoff writes.
.include ip/th3.sp
.include ip/resonator.sp
.include ip/comparator.sp

.subckt curlew_if vdd vss inp inn outp outn phi1 phi2 phi3 phie ibias
+ lg_mute lg_quench lg_kick lg_sv1 lg_sv2 lg_t0 lg_t1 lg_t2 lg_t3 lg_t4 dec

* search-logic buffers
* The logic reaches the analog blocks only through standard cells.
xbuf_mute mute lg_mute vdd vss sg13g2_buf_2
xbuf_quench quench lg_quench vdd vss sg13g2_buf_2
xbuf_kick kick lg_kick vdd vss sg13g2_buf_2
xbuf_sv1 sv1 lg_sv1 vdd vss sg13g2_buf_2
xbuf_sv2 sv2 lg_sv2 vdd vss sg13g2_buf_2
xbuf_t0 t0 lg_t0 vdd vss sg13g2_buf_2
xbuf_t1 t1 lg_t1 vdd vss sg13g2_buf_2
xbuf_t2 t2 lg_t2 vdd vss sg13g2_buf_2
xbuf_t3 t3 lg_t3 vdd vss sg13g2_buf_2
xbuf_t4 t4 lg_t4 vdd vss sg13g2_buf_2

* references and the shared OTA
xbias vdd vss ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias
xota vdd vss sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload ota

* switch drives
xdecoder vdd vss phi1 phi2 phi3 phie mute quench kick
+ early capture track1 track2 track3 sample1 sample2 sample3 mute_short1 mute_short2 mute_short3
+ read1 read2 read3 read1_0 read1_1 read2_0 read2_1 read3_0 read3_1
+ select1_0 select1_1 select2_0 select2_1 select3_0 select3_1
+ store clear kick_taps cma cmb bank phase_decoder

* track-and-hold and resonator
xtrack vdd vss inp inn vsum
+ c1_in_p1 c1_in_n1 c1_in_p2 c1_in_n2 c1_in_p3 c1_in_n3
+ c1_sum_p1 c1_sum_n1 c1_sum_p2 c1_sum_n2 c1_sum_p3 c1_sum_n3
+ track1 track2 track3 sample1 sample2 sample3 mute_short1 mute_short2 mute_short3 early th3
xresonator vdd vss outp outn sump sumn vsum vkp vkn
+ c1_in_p1 c1_in_n1 c1_in_p2 c1_in_n2 c1_in_p3 c1_in_n3
+ c1_sum_p1 c1_sum_n1 c1_sum_p2 c1_sum_n2 c1_sum_p3 c1_sum_n3
+ t0 t1 t2 t3 t4 read1 read2 read3
+ read1_0 read1_1 read2_0 read2_1 read3_0 read3_1
+ select1_0 select1_1 select2_0 select2_1 select3_0 select3_1
+ store clear kick_taps capture resonator

* calibration comparator on the outputs
xcomparator vdd vss outp outn vocm sv1 sv2 phie dec comparator

* estimated wire loads between blocks
* The blocks carry their own routing; these are the straps that join them.
* outputs, resonator edge to the OTA and the comparator
xwire_outp outp vss cparasitic c=15f
xwire_outn outn vss cparasitic c=15f
* summing reference, bias block to every early, capture and trim switch
xwire_vsum vsum vss cparasitic c=30f
* output reference, bias to OTA and comparator
xwire_vocm vocm vss cparasitic c=15f
* kick taps, bias to the capture bus switches
xwire_vkp vkp vss cparasitic c=10f
xwire_vkn vkn vss cparasitic c=10f
.ends curlew_if
