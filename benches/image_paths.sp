Curlew-IF path gain and sampling instant: track-and-hold and resonator paths with the capture banks
.include benches/common/clocks.sp
.include ip/th3.sp
.include ip/resonator.sp
.include benches/common/supply.sp

* KLU as in the whole-section decks. At reltol 1e-4 a sample took three times as long and
* the operating point failed outright in one of eight samples.
* The capacitor plates behind open switches are set at DC by leakage alone. With the default
* DC iteration limit itl1 of 100, 6 of the 8 samples reached their operating point only
* through ngspice's transient fallback. With 1000 one sample still did, and with 3000 all 8
* converge by dynamic gmin stepping.
.option klu reltol=1e-3 chgtol=1e-14 itl1=3000

* logic inputs idle and the reset code, through the section's own logic-input buffers
vidle lg_idle 0 0
vcode lg_code 0 {vdd}
xbuf_mute mute lg_idle vdd 0 sg13g2_buf_2
xbuf_quench quench lg_idle vdd 0 sg13g2_buf_2
xbuf_kick kick lg_idle vdd 0 sg13g2_buf_2
xbuf_t0 t0 lg_idle vdd 0 sg13g2_buf_2
xbuf_t1 t1 lg_idle vdd 0 sg13g2_buf_2
xbuf_t2 t2 lg_idle vdd 0 sg13g2_buf_2
xbuf_t3 t3 lg_idle vdd 0 sg13g2_buf_2
xbuf_t4 t4 lg_code vdd 0 sg13g2_buf_2

* the blocks as ip/curlew_if.sp wires them, less the OTA and the comparator
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias
xdecoder vdd 0 phi1 phi2 phi3 phie mute quench kick
+ early capture track1 track2 track3 sample1 sample2 sample3 mute_short1 mute_short2 mute_short3
+ read1 read2 read3 read1_0 read1_1 read2_0 read2_1 read3_0 read3_1
+ select1_0 select1_1 select2_0 select2_1 select3_0 select3_1
+ store clear kick_taps cma cmb bank phase_decoder
xtrack vdd 0 inp inn vsum
+ c1_in_p1 c1_in_n1 c1_in_p2 c1_in_n2 c1_in_p3 c1_in_n3
+ c1_sum_p1 c1_sum_n1 c1_sum_p2 c1_sum_n2 c1_sum_p3 c1_sum_n3
+ track1 track2 track3 sample1 sample2 sample3 mute_short1 mute_short2 mute_short3 early th3
xresonator vdd 0 outp outn sump sumn vsum vkp vkn
+ c1_in_p1 c1_in_n1 c1_in_p2 c1_in_n2 c1_in_p3 c1_in_n3
+ c1_sum_p1 c1_sum_n1 c1_sum_p2 c1_sum_n2 c1_sum_p3 c1_sum_n3
+ t0 t1 t2 t3 t4 read1 read2 read3
+ read1_0 read1_1 read2_0 read2_1 read3_0 read3_1
+ select1_0 select1_1 select2_0 select2_1 select3_0 select3_1
+ store clear kick_taps capture resonator

* wire loads of ip/curlew_if.sp
xwire_outp outp 0 cparasitic c=15f
xwire_outn outn 0 cparasitic c=15f
xwire_vsum vsum 0 cparasitic c=30f
xwire_vocm vocm 0 cparasitic c=15f
xwire_vkp vkp 0 cparasitic c=10f
xwire_vkn vkn 0 cparasitic c=10f

* In place of the OTA the bench holds the summing nets near vsum and drives the outputs
* through 200 ohm. The summing-net sources take every readout's charge, so the integral of
* their currents over a slot is the charge that the OTA would have had to balance.
.param vsum_held=0.45
vsump sump_src 0 {vsum_held}
rsump sump_src sump 100
vsumn sumn_src 0 {vsum_held}
rsumn sumn_src sumn 100
routp out_p outp 200
routn out_n outn 200

* input, output and the slot stimulus that scripts/image.tcl writes in place of this line
* stimulus
rinp src_p inp 200
rinn src_n inn 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi1) v(phi2) v(phi3) v(phie) v(bank) v(src_p) v(src_n) v(out_p) v(out_n)
+ vsump#branch vsumn#branch
tran 0.2n $&tstop 0 1n
let charge_p = integ(-vsump#branch)
let charge_n = integ(-vsumn#branch)
wrdata paths.txt v(phi1) v(phi2) v(phi3) v(phie) v(bank) v(src_p) v(src_n) v(out_p) v(out_n)
+ charge_p charge_n
.endc
.end
