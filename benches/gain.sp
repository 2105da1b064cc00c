Curlew-IF centre gain: the search on the whole section, then a 10.7 MHz tone
.include benches/common/clocks.sp
.include benches/common/transient.sp
.include benches/common/supply.sp
.include benches/common/logic.sp
.include benches/common/next_section.sp
.include ip/curlew_if.sp
.csparam ts={ts}
.csparam supply_volts={vdd}

* the tone runs throughout; the section is muted until the search is done
.param trst=0.1u ftone=10.7e6 atone=0.1
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
rrst rst_src rst_n 100
vcm cm 0 0.55
vtp src_p cm sin(0 {atone/2} {ftone} 0)
vtn src_n cm sin(0 {-atone/2} {ftone} 0)
rinp src_p inp 200
rinn src_n inn 200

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
save v(phie) v(outp) v(outn) v(inp) v(inn) v(done) vsupply#branch
+ v(lg_t0) v(lg_t1) v(lg_t2) v(lg_t3) v(lg_t4)
* Done rises at 3.85 us, and the record ends 19 samples later. The build-up fit
* needs 16, and on the 5 us record it read the same gain within 0.003 dB at 4.6 us.
tran 0.5n 4.6u 0 2n
meas tran t_done when v(done)=0.6 rise=1
meas tran supply_current avg vsupply#branch from=4.0u to=4.6u
let power_mw = -supply_current * supply_volts * 1000
print power_mw

* code that the search left, as the startup bench prints it
meas tran trim0 find v(lg_t0) at=4.55u
meas tran trim1 find v(lg_t1) at=4.55u
meas tran trim2 find v(lg_t2) at=4.55u
meas tran trim3 find v(lg_t3) at=4.55u
meas tran trim4 find v(lg_t4) at=4.55u
let code = (trim0 gt 0.6) + 2 * (trim1 gt 0.6) + 4 * (trim2 gt 0.6) + 8 * (trim3 gt 0.6) + 16 * (trim4 gt 0.6)
print code
wrdata wave.txt v(phie) v(outp) v(outn) v(inp) v(inn) v(done)
.endc
.end
