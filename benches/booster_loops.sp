* Curlew-IF OTA cascode booster loops, broken at the booster inputs in the readout configuration
.include benches/common/readout.sp

* scripts/booster_loops.tcl runs this deck with an OTA netlist whose booster input gates
* sit on np_loop, nn_loop, dp_loop and dn_loop behind the sources vbreak_* and ibreak_*.

* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg
ibiasl vdd ibiasl dc 10u
ribiasl vdd ibiasl 100meg
vhigh high 0 {vdd}
vlow low 0 0

* reset code
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* heavy load, phie high
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias
xloop vdd 0 sump sumn sump sumn outp outn vsum vocm vtail vcascp vcascn vload high high
+ t0 t1 t2 t3 t4 readout
edmp servop vsum outp outn 5
edmn servon vsum outn outp 5
lservop servop sump 1e8
lservon servon sumn 1e8
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 20
lservocm servocm xloop.xota.cmfb 1e8

* light load, phie low
xbiasl vdd 0 ibiasl vsuml vocml vkpl vknl vtaill vcascpl vcascnl vloadl bias
xloopl vdd 0 sumpl sumnl sumpl sumnl outpl outnl vsuml vocml vtaill vcascpl vcascnl vloadl high low
+ t0 t1 t2 t3 t4 readout
edmpl servopl vsuml outpl outnl 5
edmnl servonl vsuml outnl outpl 5
lservopl servopl sumpl 1e8
lservonl servonl sumnl 1e8
raveragepl outpl averagel 1e9
raveragenl outnl averagel 1e9
ecml servocml vloadl averagel vocml 20
lservocml servocml xloopl.xota.cmfb 1e8

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xloop.xota.cmfb)=0.33
.nodeset v(outpl)=0.48 v(outnl)=0.48 v(sumpl)=0.45 v(sumnl)=0.45 v(xloopl.xota.cmfb)=0.33

.control
set num_threads=1

* Each booster is broken on both sides at once, in antiphase for its differential loop and
* in phase for its common-mode loop, with a voltage and then a current injection.
* Both load copies are injected in the same runs.
* nMOS booster, differential mode
alter @v.xloop.xota.vbreak_np[acmag] = 0.5
alter @v.xloop.xota.vbreak_nn[acmag] = -0.5
alter @v.xloopl.xota.vbreak_np[acmag] = 0.5
alter @v.xloopl.xota.vbreak_nn[acmag] = -0.5
ac dec 20 1e4 1e10
alter @v.xloop.xota.vbreak_np[acmag] = 0
alter @v.xloop.xota.vbreak_nn[acmag] = 0
alter @v.xloopl.xota.vbreak_np[acmag] = 0
alter @v.xloopl.xota.vbreak_nn[acmag] = 0
alter @i.xloop.xota.ibreak_np[acmag] = 0.5
alter @i.xloop.xota.ibreak_nn[acmag] = -0.5
alter @i.xloopl.xota.ibreak_np[acmag] = 0.5
alter @i.xloopl.xota.ibreak_nn[acmag] = -0.5
ac dec 20 1e4 1e10
alter @i.xloop.xota.ibreak_np[acmag] = 0
alter @i.xloop.xota.ibreak_nn[acmag] = 0
alter @i.xloopl.xota.ibreak_np[acmag] = 0
alter @i.xloopl.xota.ibreak_nn[acmag] = 0

* nMOS booster, common mode
alter @v.xloop.xota.vbreak_np[acmag] = 0.5
alter @v.xloop.xota.vbreak_nn[acmag] = 0.5
alter @v.xloopl.xota.vbreak_np[acmag] = 0.5
alter @v.xloopl.xota.vbreak_nn[acmag] = 0.5
ac dec 20 1e4 1e10
alter @v.xloop.xota.vbreak_np[acmag] = 0
alter @v.xloop.xota.vbreak_nn[acmag] = 0
alter @v.xloopl.xota.vbreak_np[acmag] = 0
alter @v.xloopl.xota.vbreak_nn[acmag] = 0
alter @i.xloop.xota.ibreak_np[acmag] = 0.5
alter @i.xloop.xota.ibreak_nn[acmag] = 0.5
alter @i.xloopl.xota.ibreak_np[acmag] = 0.5
alter @i.xloopl.xota.ibreak_nn[acmag] = 0.5
ac dec 20 1e4 1e10
alter @i.xloop.xota.ibreak_np[acmag] = 0
alter @i.xloop.xota.ibreak_nn[acmag] = 0
alter @i.xloopl.xota.ibreak_np[acmag] = 0
alter @i.xloopl.xota.ibreak_nn[acmag] = 0

* pMOS booster, differential mode
alter @v.xloop.xota.vbreak_dp[acmag] = 0.5
alter @v.xloop.xota.vbreak_dn[acmag] = -0.5
alter @v.xloopl.xota.vbreak_dp[acmag] = 0.5
alter @v.xloopl.xota.vbreak_dn[acmag] = -0.5
ac dec 20 1e4 1e10
alter @v.xloop.xota.vbreak_dp[acmag] = 0
alter @v.xloop.xota.vbreak_dn[acmag] = 0
alter @v.xloopl.xota.vbreak_dp[acmag] = 0
alter @v.xloopl.xota.vbreak_dn[acmag] = 0
alter @i.xloop.xota.ibreak_dp[acmag] = 0.5
alter @i.xloop.xota.ibreak_dn[acmag] = -0.5
alter @i.xloopl.xota.ibreak_dp[acmag] = 0.5
alter @i.xloopl.xota.ibreak_dn[acmag] = -0.5
ac dec 20 1e4 1e10
alter @i.xloop.xota.ibreak_dp[acmag] = 0
alter @i.xloop.xota.ibreak_dn[acmag] = 0
alter @i.xloopl.xota.ibreak_dp[acmag] = 0
alter @i.xloopl.xota.ibreak_dn[acmag] = 0

* pMOS booster, common mode
alter @v.xloop.xota.vbreak_dp[acmag] = 0.5
alter @v.xloop.xota.vbreak_dn[acmag] = 0.5
alter @v.xloopl.xota.vbreak_dp[acmag] = 0.5
alter @v.xloopl.xota.vbreak_dn[acmag] = 0.5
ac dec 20 1e4 1e10
alter @v.xloop.xota.vbreak_dp[acmag] = 0
alter @v.xloop.xota.vbreak_dn[acmag] = 0
alter @v.xloopl.xota.vbreak_dp[acmag] = 0
alter @v.xloopl.xota.vbreak_dn[acmag] = 0
alter @i.xloop.xota.ibreak_dp[acmag] = 0.5
alter @i.xloop.xota.ibreak_dn[acmag] = 0.5
alter @i.xloopl.xota.ibreak_dp[acmag] = 0.5
alter @i.xloopl.xota.ibreak_dn[acmag] = 0.5
ac dec 20 1e4 1e10
alter @i.xloop.xota.ibreak_dp[acmag] = 0
alter @i.xloop.xota.ibreak_dn[acmag] = 0
alter @i.xloopl.xota.ibreak_dp[acmag] = 0
alter @i.xloopl.xota.ibreak_dn[acmag] = 0

let tv = -(ac1.v(xloop.xota.np) - ac1.v(xloop.xota.nn)) / (ac1.v(xloop.xota.np_loop) - ac1.v(xloop.xota.nn_loop))
let ireturn = -(ac2.v.xloop.xota.vbreak_np#branch - ac2.v.xloop.xota.vbreak_nn#branch)
let ti = -ireturn / (ireturn + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db_nmos_differential_heavy = db(loop)
let loop_deg_nmos_differential_heavy = 180 / pi * cph(loop)
meas ac ugf_nmos_differential_heavy when loop_db_nmos_differential_heavy = 0 fall = 1
meas ac phase_nmos_differential_heavy find loop_deg_nmos_differential_heavy at = ugf_nmos_differential_heavy
meas ac gain0_nmos_differential_heavy find loop_db_nmos_differential_heavy at = 1e4

let tv = -(ac1.v(xloopl.xota.np) - ac1.v(xloopl.xota.nn)) / (ac1.v(xloopl.xota.np_loop) - ac1.v(xloopl.xota.nn_loop))
let ireturn = -(ac2.v.xloopl.xota.vbreak_np#branch - ac2.v.xloopl.xota.vbreak_nn#branch)
let ti = -ireturn / (ireturn + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db_nmos_differential_light = db(loop)
let loop_deg_nmos_differential_light = 180 / pi * cph(loop)
meas ac ugf_nmos_differential_light when loop_db_nmos_differential_light = 0 fall = 1
meas ac phase_nmos_differential_light find loop_deg_nmos_differential_light at = ugf_nmos_differential_light
meas ac gain0_nmos_differential_light find loop_db_nmos_differential_light at = 1e4

let tv = -(ac3.v(xloop.xota.np) + ac3.v(xloop.xota.nn)) / (ac3.v(xloop.xota.np_loop) + ac3.v(xloop.xota.nn_loop))
let ireturn = -(ac4.v.xloop.xota.vbreak_np#branch + ac4.v.xloop.xota.vbreak_nn#branch)
let ti = -ireturn / (ireturn + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db_nmos_common_heavy = db(loop)
let loop_deg_nmos_common_heavy = 180 / pi * cph(loop)
meas ac ugf_nmos_common_heavy when loop_db_nmos_common_heavy = 0 fall = 1
meas ac phase_nmos_common_heavy find loop_deg_nmos_common_heavy at = ugf_nmos_common_heavy
meas ac gain0_nmos_common_heavy find loop_db_nmos_common_heavy at = 1e4

let tv = -(ac3.v(xloopl.xota.np) + ac3.v(xloopl.xota.nn)) / (ac3.v(xloopl.xota.np_loop) + ac3.v(xloopl.xota.nn_loop))
let ireturn = -(ac4.v.xloopl.xota.vbreak_np#branch + ac4.v.xloopl.xota.vbreak_nn#branch)
let ti = -ireturn / (ireturn + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db_nmos_common_light = db(loop)
let loop_deg_nmos_common_light = 180 / pi * cph(loop)
meas ac ugf_nmos_common_light when loop_db_nmos_common_light = 0 fall = 1
meas ac phase_nmos_common_light find loop_deg_nmos_common_light at = ugf_nmos_common_light
meas ac gain0_nmos_common_light find loop_db_nmos_common_light at = 1e4

let tv = -(ac5.v(xloop.xota.dp) - ac5.v(xloop.xota.dn)) / (ac5.v(xloop.xota.dp_loop) - ac5.v(xloop.xota.dn_loop))
let ireturn = -(ac6.v.xloop.xota.vbreak_dp#branch - ac6.v.xloop.xota.vbreak_dn#branch)
let ti = -ireturn / (ireturn + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db_pmos_differential_heavy = db(loop)
let loop_deg_pmos_differential_heavy = 180 / pi * cph(loop)
meas ac ugf_pmos_differential_heavy when loop_db_pmos_differential_heavy = 0 fall = 1
meas ac phase_pmos_differential_heavy find loop_deg_pmos_differential_heavy at = ugf_pmos_differential_heavy
meas ac gain0_pmos_differential_heavy find loop_db_pmos_differential_heavy at = 1e4

let tv = -(ac5.v(xloopl.xota.dp) - ac5.v(xloopl.xota.dn)) / (ac5.v(xloopl.xota.dp_loop) - ac5.v(xloopl.xota.dn_loop))
let ireturn = -(ac6.v.xloopl.xota.vbreak_dp#branch - ac6.v.xloopl.xota.vbreak_dn#branch)
let ti = -ireturn / (ireturn + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db_pmos_differential_light = db(loop)
let loop_deg_pmos_differential_light = 180 / pi * cph(loop)
meas ac ugf_pmos_differential_light when loop_db_pmos_differential_light = 0 fall = 1
meas ac phase_pmos_differential_light find loop_deg_pmos_differential_light at = ugf_pmos_differential_light
meas ac gain0_pmos_differential_light find loop_db_pmos_differential_light at = 1e4

let tv = -(ac7.v(xloop.xota.dp) + ac7.v(xloop.xota.dn)) / (ac7.v(xloop.xota.dp_loop) + ac7.v(xloop.xota.dn_loop))
let ireturn = -(ac8.v.xloop.xota.vbreak_dp#branch + ac8.v.xloop.xota.vbreak_dn#branch)
let ti = -ireturn / (ireturn + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db_pmos_common_heavy = db(loop)
let loop_deg_pmos_common_heavy = 180 / pi * cph(loop)
meas ac ugf_pmos_common_heavy when loop_db_pmos_common_heavy = 0 fall = 1
meas ac phase_pmos_common_heavy find loop_deg_pmos_common_heavy at = ugf_pmos_common_heavy
meas ac gain0_pmos_common_heavy find loop_db_pmos_common_heavy at = 1e4

let tv = -(ac7.v(xloopl.xota.dp) + ac7.v(xloopl.xota.dn)) / (ac7.v(xloopl.xota.dp_loop) + ac7.v(xloopl.xota.dn_loop))
let ireturn = -(ac8.v.xloopl.xota.vbreak_dp#branch + ac8.v.xloopl.xota.vbreak_dn#branch)
let ti = -ireturn / (ireturn + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db_pmos_common_light = db(loop)
let loop_deg_pmos_common_light = 180 / pi * cph(loop)
meas ac ugf_pmos_common_light when loop_db_pmos_common_light = 0 fall = 1
meas ac phase_pmos_common_light find loop_deg_pmos_common_light at = ugf_pmos_common_light
meas ac gain0_pmos_common_light find loop_db_pmos_common_light at = 1e4

* margins, the lower of the two loads
let pm_nmos_differential_deg = min(180 + phase_nmos_differential_heavy, 180 + phase_nmos_differential_light)
let ugf_nmos_differential_mhz = min(ugf_nmos_differential_heavy, ugf_nmos_differential_light) / 1e6
let loop_gain_nmos_differential_db = min(gain0_nmos_differential_heavy, gain0_nmos_differential_light)
let pm_nmos_common_deg = min(180 + phase_nmos_common_heavy, 180 + phase_nmos_common_light)
let ugf_nmos_common_mhz = min(ugf_nmos_common_heavy, ugf_nmos_common_light) / 1e6
let loop_gain_nmos_common_db = min(gain0_nmos_common_heavy, gain0_nmos_common_light)
let pm_pmos_differential_deg = min(180 + phase_pmos_differential_heavy, 180 + phase_pmos_differential_light)
let ugf_pmos_differential_mhz = min(ugf_pmos_differential_heavy, ugf_pmos_differential_light) / 1e6
let loop_gain_pmos_differential_db = min(gain0_pmos_differential_heavy, gain0_pmos_differential_light)
let pm_pmos_common_deg = min(180 + phase_pmos_common_heavy, 180 + phase_pmos_common_light)
let ugf_pmos_common_mhz = min(ugf_pmos_common_heavy, ugf_pmos_common_light) / 1e6
let loop_gain_pmos_common_db = min(gain0_pmos_common_heavy, gain0_pmos_common_light)
let pm_booster_deg = min(min(pm_nmos_differential_deg, pm_nmos_common_deg), min(pm_pmos_differential_deg, pm_pmos_common_deg))
print pm_nmos_differential_deg pm_nmos_common_deg pm_pmos_differential_deg pm_pmos_common_deg
print ugf_nmos_differential_mhz ugf_nmos_common_mhz ugf_pmos_differential_mhz ugf_pmos_common_mhz
print loop_gain_nmos_differential_db loop_gain_nmos_common_db loop_gain_pmos_differential_db loop_gain_pmos_common_db
print pm_booster_deg
.endc
.end
