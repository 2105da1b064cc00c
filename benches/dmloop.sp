* Curlew-IF OTA differential loop gain in the readout configuration, heavy and light load
.include benches/common/readout.sp

* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg
ibiasl vdd ibiasl dc 10u
ribiasl vdd ibiasl 100meg

* Two copies of the readout loop run side by side. The heavy copy has phie high,
* so the capture bank and the next section's C1 hang on its outputs. The light copy
* has phie low, as in the last 3 ns of a slot, when only the wiring and the OTA's
* own CMFB capacitors are left.
vhigh high 0 {vdd}
vlow low 0 0

* reset code
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

* heavy load
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias
xloop vdd 0 sump sumn fbp fbn outp outn vsum vocm vtail vcascp vcascn vload high high
+ t0 t1 t2 t3 t4 readout

* loop break at the summing nodes
* A series voltage and a shunt current probe on each side, driven in
* antiphase, give the differential return ratio by the double-injection
* method. The probes carry no DC.
vprobep sump fbp dc 0 ac 0.5
vproben sumn fbn dc 0 ac -0.5
iprobep 0 sump dc 0 ac 0
iproben 0 sumn dc 0 ac 0

* DC operating point
* The summing nodes and the CMFB node hold charge only, so the bench sets
* their DC through inductors that are open over the AC sweep. The summing
* nodes sit at vsum with the output difference servoed to zero, and the
* CMFB node is servoed to put the output common mode at vocm.
edmp servop vsum outp outn 5
edmn servon vsum outn outp 5
lservop servop fbp 1e8
lservon servon fbn 1e8
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 20
lservocm servocm xloop.xota.cmfb 1e8

* light load
xbiasl vdd 0 ibiasl vsuml vocml vkpl vknl vtaill vcascpl vcascnl vloadl bias
xloopl vdd 0 sumpl sumnl fbpl fbnl outpl outnl vsuml vocml vtaill vcascpl vcascnl vloadl high low
+ t0 t1 t2 t3 t4 readout
vprobepl sumpl fbpl dc 0 ac 0.5
vprobenl sumnl fbnl dc 0 ac -0.5
iprobepl 0 sumpl dc 0 ac 0
iprobenl 0 sumnl dc 0 ac 0
edmpl servopl vsuml outpl outnl 5
edmnl servonl vsuml outnl outpl 5
lservopl servopl fbpl 1e8
lservonl servonl fbnl 1e8
raveragepl outpl averagel 1e9
raveragenl outnl averagel 1e9
ecml servocml vloadl averagel vocml 20
lservocml servocml xloopl.xota.cmfb 1e8

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xloop.xota.cmfb)=0.33
.nodeset v(xloop.xota.np)=0.16 v(xloop.xota.nn)=0.16 v(xloop.xota.gcnp)=0.5 v(xloop.xota.gcnn)=0.5
.nodeset v(xloop.xota.dp)=0.8 v(xloop.xota.dn)=0.8 v(xloop.xota.gcpp)=0.4 v(xloop.xota.gcpn)=0.4
.nodeset v(xloop.xota.fnp)=0.15 v(xloop.xota.fnn)=0.15 v(xloop.xota.fnr)=0.15 v(xloop.xota.bnt)=0.65 v(xloop.xota.bnm)=0.55 v(xloop.xota.vrefn)=0.16
.nodeset v(xloop.xota.fdp)=0.8 v(xloop.xota.fdn)=0.8 v(xloop.xota.fdr)=0.8 v(xloop.xota.bpt)=0.4 v(xloop.xota.bpm)=0.4 v(xloop.xota.vrefp)=0.8
.nodeset v(outpl)=0.48 v(outnl)=0.48 v(sumpl)=0.45 v(sumnl)=0.45 v(xloopl.xota.cmfb)=0.33
.nodeset v(xloopl.xota.np)=0.16 v(xloopl.xota.nn)=0.16 v(xloopl.xota.gcnp)=0.5 v(xloopl.xota.gcnn)=0.5
.nodeset v(xloopl.xota.dp)=0.8 v(xloopl.xota.dn)=0.8 v(xloopl.xota.gcpp)=0.4 v(xloopl.xota.gcpn)=0.4
.nodeset v(xloopl.xota.fnp)=0.15 v(xloopl.xota.fnn)=0.15 v(xloopl.xota.fnr)=0.15 v(xloopl.xota.bnt)=0.65 v(xloopl.xota.bnm)=0.55 v(xloopl.xota.vrefn)=0.16
.nodeset v(xloopl.xota.fdp)=0.8 v(xloopl.xota.fdn)=0.8 v(xloopl.xota.fdr)=0.8 v(xloopl.xota.bpt)=0.4 v(xloopl.xota.bpm)=0.4 v(xloopl.xota.vrefp)=0.8

.control
set num_threads=1
save sump sumn fbp fbn outp outn vprobep#branch vproben#branch
save sumpl sumnl fbpl fbnl outpl outnl vprobepl#branch vprobenl#branch
ac dec 20 1e4 1e10

* current injection
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = -0.5
alter @vprobepl[acmag] = 0
alter @vprobenl[acmag] = 0
alter @iprobepl[acmag] = 0.5
alter @iprobenl[acmag] = -0.5
ac dec 20 1e4 1e10

* double-injection return ratio, Tv from the first run and Ti from the second
let tv = -(ac1.v(fbp) - ac1.v(fbn)) / (ac1.v(sump) - ac1.v(sumn))
let ireturn = -(ac2.vprobep#branch - ac2.vproben#branch)
let ti = -ireturn / (ireturn + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let gain_db = db((ac1.v(outp) - ac1.v(outn)) / (ac1.v(sump) - ac1.v(sumn)))

let tvl = -(ac1.v(fbpl) - ac1.v(fbnl)) / (ac1.v(sumpl) - ac1.v(sumnl))
let ireturnl = -(ac2.vprobepl#branch - ac2.vprobenl#branch)
let til = -ireturnl / (ireturnl + 1)
let loopl = (tvl * til - 1) / (tvl + til + 2)
let loopl_db = db(loopl)
let loopl_deg = 180 / pi * cph(loopl)

meas ac ugf_heavy when loop_db = 0
meas ac phase_heavy find loop_deg at = ugf_heavy
meas ac ugf_light when loopl_db = 0
meas ac phase_light find loopl_deg at = ugf_light
meas ac loop0_db find loop_db at = 1e4
meas ac a0_db find gain_db at = 1e4
let pm_heavy_deg = 180 + phase_heavy
let pm_light_deg = 180 + phase_light
let pm_deg = min(pm_heavy_deg, pm_light_deg)
let ugf_heavy_mhz = ugf_heavy / 1e6
let ugf_light_mhz = ugf_light / 1e6
let dc_gain_db = a0_db
let loop_gain_db = loop0_db
let feedback_factor = 10^((loop0_db - a0_db) / 20)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg loopl_db loopl_deg
print pm_deg pm_heavy_deg pm_light_deg ugf_heavy_mhz ugf_light_mhz dc_gain_db loop_gain_db feedback_factor
.endc
.end
