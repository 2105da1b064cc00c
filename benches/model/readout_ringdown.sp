model parameters: ring-down of the resonator, OTA, bias and decoder after one kick
.include benches/common/clocks.sp
.include ip/th3.sp
.include ip/resonator.sp
.include benches/common/transient.sp
.include benches/common/supply.sp
.include benches/common/next_section.sp

* The comparator is left out. Its plates switch only on sv1 and sv2, which stay low here.
* itl1 as in the ring-down deck, for the same reason: every path phase is low at t = 0, the
* outputs rest at a rail, and with the default DC iteration limit of 100 ss_cold needed the
* transient fallback.
.option chgtol=3e-15 itl1=500

* trim code and controls through the section's logic-input buffers
.param code=16
.param bit0={floor(code/1) - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
vt0 lg_t0 0 {bit0*vdd}
vt1 lg_t1 0 {bit1*vdd}
vt2 lg_t2 0 {bit2*vdd}
vt3 lg_t3 0 {bit3*vdd}
vt4 lg_t4 0 {bit4*vdd}
vidle lg_idle 0 0
xbuf_mute mute lg_idle vdd 0 sg13g2_buf_2
xbuf_quench quench lg_idle vdd 0 sg13g2_buf_2
xbuf_kick kick lg_kick vdd 0 sg13g2_buf_2
xbuf_t0 t0 lg_t0 vdd 0 sg13g2_buf_2
xbuf_t1 t1 lg_t1 vdd 0 sg13g2_buf_2
xbuf_t2 t2 lg_t2 vdd 0 sg13g2_buf_2
xbuf_t3 t3 lg_t3 vdd 0 sg13g2_buf_2
xbuf_t4 t4 lg_t4 vdd 0 sg13g2_buf_2

* one kick
* The kick line rises 1 ns after a phie fall and falls 1 ns after the next one, as the search
* logic moves it, so exactly one capture stores the kick taps.
.param tkick={6*ts}
vkick lg_kick_src 0 pwl(0 0 {tkick-2n} 0 {tkick-2n+tedge} {vdd} {tkick+ts-2n} {vdd} {tkick+ts-2n+tedge} 0)
rkick lg_kick_src lg_kick 100

* input at rest through the source impedance of the ring-down deck
vcm cm 0 0.55
rinp cm inp 200
rinn cm inn 200

* blocks as the section joins them
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias
xota vdd 0 sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload ota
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
xnext vdd 0 outp outn track1 track2 track3 sample1 sample2 sample3
+ mute_short1 mute_short2 mute_short3 early next_section

* bias starting guess, as in the ring-down deck
.nodeset v(vtail)=0.55 v(vcascp)=0.3 v(vcascn)=0.57 v(vload)=0.42
.nodeset v(vocm)=0.47 v(vsum)=0.45 v(vkp)=0.65 v(vkn)=0.27

* wire loads between the blocks, as in the section
xwire_outp outp 0 cparasitic c=15f
xwire_outn outn 0 cparasitic c=15f
xwire_vsum vsum 0 cparasitic c=30f
xwire_vocm vocm 0 cparasitic c=15f
xwire_vkp vkp 0 cparasitic c=10f
xwire_vkn vkn 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phie) v(outp) v(outn)
* The kick's first readout, near 0.34 V, comes at 0.38 us. The small-amplitude window runs
* from 1.0 to 1.6 us.
tran 0.5n 1.65u 0 2n
wrdata wave.txt v(phie) v(outp) v(outn)
.endc
.end
