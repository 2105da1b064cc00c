* Curlew-IF OTA common-mode loop gain, CMFB held in the amplifying phase, heavy and light load
.include benches/common/readout.sp

* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg
ibiasl vdd ibiasl dc 10u
ribiasl vdd ibiasl 100meg

* Two copies run side by side, as in the differential loop bench: the heavy
* copy with phie high, the light copy with phie low.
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
xloop vdd 0 sump sumn sump sumn outp outn vsum vocm vtail vcascp vcascn vload high high
+ t0 t1 t2 t3 t4 readout

* DC operating point, set through inductors that are open over the AC sweep
edmp servop vsum outp outn 5
edmn servon vsum outn outp 5
lservop servop sump 1e8
lservon servon sumn 1e8
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 20
lservocm servocm xloop.xota.cmfb 1e8

* loop break at the CMFB node
* First run: the node is forced through a large capacitor, which gives the
* forward gain from the load gates to the output common mode. Second run:
* the capacitor is taken out, a common-mode current drives the outputs and
* the closed loop gives the divider ratio from the outputs back to the node,
* with the gate loading in place. The load gate-drain coupling that this
* leaves out is a few percent of the node capacitance.
vforce force 0 dc 0 ac 1
cforce force xloop.xota.cmfb 1
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

* light load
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
vforcel forcel 0 dc 0 ac 1
cforcel forcel xloopl.xota.cmfb 1
ioutpl 0 outpl dc 0 ac 0
ioutnl 0 outnl dc 0 ac 0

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
save outp outn xloop.xota.cmfb outpl outnl xloopl.xota.cmfb
ac dec 20 1e4 1e10

alter @vforce[acmag] = 0
alter cforce 1e-24
alter @ioutp[acmag] = 1u
alter @ioutn[acmag] = 1u
alter @vforcel[acmag] = 0
alter cforcel 1e-24
alter @ioutpl[acmag] = 1u
alter @ioutnl[acmag] = 1u
ac dec 20 1e4 1e10

* forward gain times return divider, sign turned so that negative feedback is positive
let forward = ((ac1.v(outp) + ac1.v(outn)) / 2) / ac1.v(xloop.xota.cmfb)
let divider = ac2.v(xloop.xota.cmfb) / ((ac2.v(outp) + ac2.v(outn)) / 2)
let loop = -forward * divider
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

let forwardl = ((ac1.v(outpl) + ac1.v(outnl)) / 2) / ac1.v(xloopl.xota.cmfb)
let dividerl = ac2.v(xloopl.xota.cmfb) / ((ac2.v(outpl) + ac2.v(outnl)) / 2)
let loopl = -forwardl * dividerl
let loopl_db = db(loopl)
let loopl_deg = 180 / pi * cph(loopl)

meas ac ugf_heavy when loop_db = 0
meas ac phase_heavy find loop_deg at = ugf_heavy
meas ac ugf_light when loopl_db = 0
meas ac phase_light find loopl_deg at = ugf_light
meas ac loop0_db find loop_db at = 1e4
let pm_heavy_deg = 180 + phase_heavy
let pm_light_deg = 180 + phase_light
let pm_deg = min(pm_heavy_deg, pm_light_deg)
let ugf_heavy_mhz = ugf_heavy / 1e6
let ugf_light_mhz = ugf_light / 1e6
let loop_gain_db = loop0_db
print pm_deg pm_heavy_deg pm_light_deg ugf_heavy_mhz ugf_light_mhz loop_gain_db
.endc
.end
