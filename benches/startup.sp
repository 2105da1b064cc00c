Curlew-IF start-up: the search on the whole section, then its ring-down
.include benches/common/clocks.sp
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
set wr_singlescale
set wr_vecnames
save v(phie) v(outp) v(outn) v(inp) v(inn) v(done) v(rst_n) v(lg_t0) v(lg_t1) v(lg_t2) v(lg_t3) v(lg_t4)
+ v(xdut.sump) v(xdut.sumn)
tran 0.5n 4.95u
meas tran t_done when v(done)=0.6 rise=1
meas tran t_release when v(rst_n)=0.6 rise=1
let cal_cycles = (t_done - t_release) / ts
print cal_cycles
meas tran trim0 find v(lg_t0) at=4.9u
meas tran trim1 find v(lg_t1) at=4.9u
meas tran trim2 find v(lg_t2) at=4.9u
meas tran trim3 find v(lg_t3) at=4.9u
meas tran trim4 find v(lg_t4) at=4.9u
let code = (trim0 gt 0.6) + 2 * (trim1 gt 0.6) + 4 * (trim2 gt 0.6) + 8 * (trim3 gt 0.6) + 16 * (trim4 gt 0.6)
print code
* summing nodes over the search
meas tran sump_min min v(xdut.sump) from=0.2u to=3.8u
meas tran sump_max max v(xdut.sump) from=0.2u to=3.8u
meas tran sumn_min min v(xdut.sumn) from=0.2u to=3.8u
meas tran sumn_max max v(xdut.sumn) from=0.2u to=3.8u
wrdata wave.txt v(phie) v(outp) v(outn) v(inp) v(inn) v(done)
.endc
.end
