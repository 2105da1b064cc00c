Curlew-IF power-up: supply ramp with the search logic in reset
.include benches/common/clocks.sp
.include benches/common/transient.sp
.include benches/common/next_section.sp
.include ip/curlew_if.sp

* 1 us supply ramp; the clocks start once it ends, as their own supply would let them
* The comparator's enable latch resolves from its power-up state near 0.7 V of supply. The
* run keeps a 0.5 ns maximum step, because ngspice stalled at ss_cold after crossing that flip
* in one 2 ns step.
* The clocked part still stalled at ss_cold with chgtol 1e-14, so this deck lowers it again.
.option chgtol=3e-15
.param tstart=1u
vsupply vdd_src 0 pwl(0 0 1u {vdd})

* clock line loads
cphi1 phi1 0 50f
cphi2 phi2 0 50f
cphi3 phi3 0 50f
cphie phie 0 50f
rsupply vdd_src vdd 0.5
ibias vdd ibias 10u
ribias vdd ibias 10meg

* The search logic holds code 16 and every control low while reset is low, so the bench
* drives those levels through the section's own logic-input buffers.
vcode lg_t4 0 {vdd}
vidle lg_idle 0 0
vcm inp 0 0.55
vcmn inn 0 0.55

xdut vdd 0 inp inn outp outn phi1 phi2 phi3 phie ibias lg_idle lg_idle lg_idle lg_idle lg_idle
+ lg_idle lg_idle lg_idle lg_idle lg_t4 dec curlew_if
xnext vdd 0 outp outn xdut.track1 xdut.track2 xdut.track3 xdut.sample1 xdut.sample2 xdut.sample3
+ xdut.mute_short1 xdut.mute_short2 xdut.mute_short3 xdut.early next_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.vsum) v(xdut.vocm) v(outp) v(outn) v(phie) vsupply#branch
tran 1n 2.5u 0 0.5n
meas tran idle_current avg vsupply#branch from=2u to=2.5u
let idle_ua = -idle_current * 1e6
print idle_ua
let outcm = (v(outp) + v(outn)) / 2
wrdata wave.txt v(xdut.vsum) v(xdut.vocm) outcm v(phie)
.endc
.end
