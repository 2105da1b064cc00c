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
set wr_singlescale
set wr_vecnames
save v(phie) v(outp) v(outn) v(inp) v(inn) v(done) vsupply#branch
tran 0.5n 5.0u 0 2n
meas tran t_done when v(done)=0.6 rise=1
meas tran supply_current avg vsupply#branch from=4.0u to=5.0u
let power_mw = -supply_current * supply_volts * 1000
print power_mw
wrdata wave.txt v(phie) v(outp) v(outn) v(inp) v(inn) v(done)
.endc
.end
