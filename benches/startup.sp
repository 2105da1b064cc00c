Curlew-IF start-up: the search on the whole section, then its ring-down
.include benches/common/clocks.sp
.include benches/common/transient.sp
.include benches/common/supply.sp
.include benches/common/logic.sp
.include benches/common/next_section.sp
.include ip/curlew_if.sp
.csparam ts={ts}

* Reset is released at 0.1 us with the input resting at its common mode. The search's
* last kick keeps ringing once done has risen, so the ring-down is taken from there.
.param trst=0.1u
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
rrst rst_src rst_n 100
vinp inp_src 0 0.55
vinn inn_src 0 0.55
rinp inp_src inp 200
rinn inn_src inn 200

xlogic vdd 0 phie rst_n dec lg_mute lg_quench lg_kick lg_sv1 lg_sv2 lg_t0 lg_t1 lg_t2 lg_t3 lg_t4 done
+ cal_search_logic
xdut vdd 0 inp inn outp outn phi1 phi2 phi3 phie ibias lg_mute lg_quench lg_kick lg_sv1 lg_sv2
+ lg_t0 lg_t1 lg_t2 lg_t3 lg_t4 dec curlew_if
xnext vdd 0 outp outn xdut.track1 xdut.track2 xdut.track3 xdut.sample1 xdut.sample2 xdut.sample3
+ xdut.mute_short1 xdut.mute_short2 xdut.mute_short3 xdut.early next_section

.control
set num_threads=1
* ngspice drops trtol to 1 in a deck with XSPICE devices (the d_cosim logic), which
* doubles the timepoints. We let it take 2. With 7 the search at tt ended on code 15
* instead of 16, because its last decision there is a near tie, and with 3 two mismatch
* samples stopped at 2.417 us with the time step too small
* (doc/failures/search-deck-mismatch-stall.md).
set xtrtol=2
set wr_singlescale
set wr_vecnames
save v(phie) v(outp) v(outn) v(inp) v(inn) v(done) v(rst_n) v(lg_t0) v(lg_t1) v(lg_t2) v(lg_t3) v(lg_t4)
+ v(lg_sv1) v(lg_sv2) v(xdut.sump) v(xdut.sumn)
* The record ends just after 4.518 us, the last phie fall of the ring-down window.
tran 0.5n 4.53u 0 2n
meas tran t_done when v(done)=0.6 rise=1
meas tran t_release when v(rst_n)=0.6 rise=1
let cal_cycles = (t_done - t_release) / ts
print cal_cycles
meas tran trim0 find v(lg_t0) at=4.52u
meas tran trim1 find v(lg_t1) at=4.52u
meas tran trim2 find v(lg_t2) at=4.52u
meas tran trim3 find v(lg_t3) at=4.52u
meas tran trim4 find v(lg_t4) at=4.52u
let code = (trim0 gt 0.6) + 2 * (trim1 gt 0.6) + 4 * (trim2 gt 0.6) + 8 * (trim3 gt 0.6) + 16 * (trim4 gt 0.6)
print code

* summing-node common mode over the search
let sum_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
meas tran sum_cm_min min sum_cm from=$&t_release to=$&t_done
meas tran sum_cm_max max sum_cm from=$&t_release to=$&t_done

* output extremes while the comparator holds V1 or V2
let held = (v(lg_sv1) gt 0.6) + (v(lg_sv2) gt 0.6)
let outp_max = vecmax(held * v(outp))
let outn_max = vecmax(held * v(outn))
let outp_min = vecmin(held * v(outp) + (1 - held) * 10)
let outn_min = vecmin(held * v(outn) + (1 - held) * 10)
let out_max_v = outp_max * (outp_max ge outn_max) + outn_max * (outn_max gt outp_max)
let out_min_v = outp_min * (outp_min le outn_min) + outn_min * (outn_min lt outp_min)
print out_max_v out_min_v

* V1 as the comparator samples it, at the phie fall that ends each V1 slot;
* the smallest of the five trials is printed
let out_diff = v(outp) - v(outn)
let v1_v = 10
foreach trial 1 2 3 4 5
  meas tran t_v1_end when v(lg_sv1)=0.6 fall=$trial
  let t_v1_from = t_v1_end - 3n
  meas tran t_v1_sample when v(phie)=0.6 fall=1 from=$&t_v1_from
  meas tran v1_trial find out_diff at=$&t_v1_sample
  let v1_trial_abs = abs(v1_trial)
  let v1_v = v1_v * (v1_v le v1_trial_abs) + v1_trial_abs * (v1_trial_abs lt v1_v)
end
print v1_v
wrdata wave.txt v(phie) v(outp) v(outn) v(inp) v(inn) v(done)
.endc
.end
