Curlew-IF power-up: supply ramp with the search held in reset
.include benches/common/clocks.sp
.include benches/common/logic.sp
.include benches/common/next_section.sp
.include ip/curlew_if.sp

* 0.5 us supply ramp; the clocks run from the start
vsupply vdd_src 0 pwl(0 0 0.5u {vdd})
rsupply vdd_src vdd 0.5
ibias vdd ibias 10u
ribias vdd ibias 10meg
vrst rst_n 0 0
vcm inp 0 0.55
vcmn inn 0 0.55

xlogic vdd 0 phie rst_n dec lg_mute lg_quench lg_kick lg_sv1 lg_sv2 lg_t0 lg_t1 lg_t2 lg_t3 lg_t4 done
+ cal_search_logic
xdut vdd 0 inp inn outp outn phi1 phi2 phi3 phie ibias lg_mute lg_quench lg_kick lg_sv1 lg_sv2
+ lg_t0 lg_t1 lg_t2 lg_t3 lg_t4 dec curlew_if
xnext vdd 0 outp outn xdut.track1 xdut.track2 xdut.track3 xdut.sample1 xdut.sample2 xdut.sample3
+ xdut.mute_short1 xdut.mute_short2 xdut.mute_short3 xdut.early next_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.vsum) v(xdut.vocm) v(outp) v(outn) vsupply#branch
tran 1n 3u
meas tran idle_current avg vsupply#branch from=2.5u to=3u
let idle_ua = -idle_current * 1e6
print idle_ua
let outcm = (v(outp) + v(outn)) / 2
wrdata wave.txt v(xdut.vsum) v(xdut.vocm) outcm
.endc
.end
