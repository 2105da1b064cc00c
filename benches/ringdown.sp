Curlew-IF ring-down at a fixed damping code (reset code 16), logic held in reset
.include benches/common/clocks.sp
.include benches/common/transient.sp
.include benches/common/supply.sp
.include benches/common/next_section.sp
.include ip/curlew_if.sp

* A ring-down at -40 C with code 14 at ss stopped on a clock edge with chgtol 1e-14, so this
* deck lowers it again, as the power-up deck does.
* At t = 0 every path phase is low, so the OTA has no feedback at DC and its outputs rest at a
* rail. With the default DC iteration limit itl1 of 100 ngspice found that point at ss_cold
* only through its transient fallback. With 500 it converges by dynamic gmin stepping at every
* corner, at the same point as before where it already converged.
.option chgtol=3e-15 itl1=500

* The search logic holds the code while reset is low, so the bench drives the code
* and the idle controls through the section's own logic-input buffers.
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

* five cycles of 10.7 MHz, then the input rests at its common mode
.param tburst=0.2u fburst=10.7e6 aburst=0.2
vcm cm 0 0.55
vbp burst_p cm sin(0 {aburst/2} {fburst} {tburst})
vbpx src_p burst_p sin(0 {-aburst/2} {fburst} {tburst+5/fburst})
vbn burst_n cm sin(0 {-aburst/2} {fburst} {tburst})
vbnx src_n burst_n sin(0 {aburst/2} {fburst} {tburst+5/fburst})
rinp src_p inp 200
rinn src_n inn 200

* bias starting guess
* From zero, gmin and source stepping fail at ss_cold and at -40 C after ss_hot, and the
* transient operating point stops on a floating divider plate of the comparator. With these
* guesses dynamic gmin stepping converges at every corner and drift temperature
* (doc/failures/ringdown-slow-cold-bcs-operating-point.md).
.nodeset v(xdut.vtail)=0.55 v(xdut.vcascp)=0.3 v(xdut.vcascn)=0.57 v(xdut.vload)=0.42
.nodeset v(xdut.vocm)=0.47 v(xdut.vsum)=0.45 v(xdut.vkp)=0.65 v(xdut.vkn)=0.27

xdut vdd 0 inp inn outp outn phi1 phi2 phi3 phie ibias lg_idle lg_idle lg_idle lg_idle lg_idle
+ lg_t0 lg_t1 lg_t2 lg_t3 lg_t4 dec curlew_if
xnext vdd 0 outp outn xdut.track1 xdut.track2 xdut.track3 xdut.sample1 xdut.sample2 xdut.sample3
+ xdut.mute_short1 xdut.mute_short2 xdut.mute_short3 xdut.early next_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phie) v(outp) v(outn) v(inp) v(inn)
* The ring-down window is 0.75 to 1.35 us, 17 samples. On the records of the ringdown and
* drift decks in the clean-clone CI run of commit b086bb5, cutting the window from 1.65 us
* to 1.35 us moved Q by 0.05% at most (doc/failures/ci-cpu-time-extracted-ota.md).
* The record ends with the window, since its last phie fall is at 1.329 us.
tran 0.5n 1.35u 0 2n
wrdata wave.txt v(phie) v(outp) v(outn) v(inp) v(inn)
.endc
.end
