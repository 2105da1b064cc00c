* Curlew-IF OTA common-mode loop gain, CMFB held in the amplifying phase, heavy and light load

* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg
ibiasl vdd ibiasl dc 10u
ribiasl vdd ibiasl 100meg

* Two copies run side by side, as in the differential loop bench: the heavy
* copy with the load of phie high, the light copy with only the output wiring
* of the last 3 ns of a slot.

* heavy load
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias
xota vdd 0 sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload ota

* CMFB held in the amplifying phase, driven through standard-cell inverters
vhigh high 0 {vdd}
vlow low 0 0
xinva cma low vdd 0 sg13g2_inv_1
xinvb cmb high vdd 0 sg13g2_inv_1

* readout configuration, as in the differential loop bench
xc1p sump outp cap_cmim w=14.8u l=14.8u
xc2p sump outp cap_cmim w=34.68u l=34.68u
xc1n sumn outn cap_cmim w=14.8u l=14.8u
xc2n sumn outn cap_cmim w=34.68u l=34.68u
xwsump sump 0 cparasitic c=200f
xwsumn sumn 0 cparasitic c=200f
xcapp outp vsum cap_cmim w=34.68u l=34.68u
xcapn outn vsum cap_cmim w=34.68u l=34.68u
xnextp outp vsum cap_cmim w=14.8u l=14.8u
xnextn outn vsum cap_cmim w=14.8u l=14.8u
xwoutp outp 0 cparasitic c=100f
xwoutn outn 0 cparasitic c=100f

* DC operating point, set through inductors that are open over the AC sweep
edmp servop vsum outp outn 5
edmn servon vsum outn outp 5
lservop servop sump 1e8
lservon servon sumn 1e8
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 20
lservocm servocm xota.cmfb 1e8

* loop break at the CMFB node
* First run: the node is forced through a large capacitor, which gives the
* forward gain from the load gates to the output common mode. Second run:
* the capacitor is taken out, a common-mode current drives the outputs and
* the closed loop gives the divider ratio from the outputs back to the node,
* with the gate loading in place. The load gate-drain coupling that this
* leaves out is a few percent of the node capacitance.
vforce force 0 dc 0 ac 1
cforce force xota.cmfb 1
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

* light load, same loop without the capture bank and the next section's C1
xbiasl vdd 0 ibiasl vsuml vocml vkpl vknl vtaill vcascpl vcascnl vloadl bias
xotal vdd 0 sumpl sumnl outpl outnl vocml cmal cmbl vtaill vcascpl vcascnl vloadl ota
xinval cmal low vdd 0 sg13g2_inv_1
xinvbl cmbl high vdd 0 sg13g2_inv_1
xc1pl sumpl outpl cap_cmim w=14.8u l=14.8u
xc2pl sumpl outpl cap_cmim w=34.68u l=34.68u
xc1nl sumnl outnl cap_cmim w=14.8u l=14.8u
xc2nl sumnl outnl cap_cmim w=34.68u l=34.68u
xwsumpl sumpl 0 cparasitic c=200f
xwsumnl sumnl 0 cparasitic c=200f
xwoutpl outpl 0 cparasitic c=100f
xwoutnl outnl 0 cparasitic c=100f
edmpl servopl vsuml outpl outnl 5
edmnl servonl vsuml outnl outpl 5
lservopl servopl sumpl 1e8
lservonl servonl sumnl 1e8
raveragepl outpl averagel 1e9
raveragenl outnl averagel 1e9
ecml servocml vloadl averagel vocml 20
lservocml servocml xotal.cmfb 1e8
vforcel forcel 0 dc 0 ac 1
cforcel forcel xotal.cmfb 1
ioutpl 0 outpl dc 0 ac 0
ioutnl 0 outnl dc 0 ac 0

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xota.cmfb)=0.33
.nodeset v(xota.np)=0.16 v(xota.nn)=0.16 v(xota.gcnp)=0.5 v(xota.gcnn)=0.5
.nodeset v(xota.dp)=0.8 v(xota.dn)=0.8 v(xota.gcpp)=0.4 v(xota.gcpn)=0.4
.nodeset v(xota.fnp)=0.15 v(xota.fnn)=0.15 v(xota.fnr)=0.15 v(xota.bnt)=0.65 v(xota.bnm)=0.55 v(xota.vrefn)=0.16
.nodeset v(xota.fdp)=0.8 v(xota.fdn)=0.8 v(xota.fdr)=0.8 v(xota.bpt)=0.4 v(xota.bpm)=0.4 v(xota.vrefp)=0.8
.nodeset v(outpl)=0.48 v(outnl)=0.48 v(sumpl)=0.45 v(sumnl)=0.45 v(xotal.cmfb)=0.33
.nodeset v(xotal.np)=0.16 v(xotal.nn)=0.16 v(xotal.gcnp)=0.5 v(xotal.gcnn)=0.5
.nodeset v(xotal.dp)=0.8 v(xotal.dn)=0.8 v(xotal.gcpp)=0.4 v(xotal.gcpn)=0.4
.nodeset v(xotal.fnp)=0.15 v(xotal.fnn)=0.15 v(xotal.fnr)=0.15 v(xotal.bnt)=0.65 v(xotal.bnm)=0.55 v(xotal.vrefn)=0.16
.nodeset v(xotal.fdp)=0.8 v(xotal.fdn)=0.8 v(xotal.fdr)=0.8 v(xotal.bpt)=0.4 v(xotal.bpm)=0.4 v(xotal.vrefp)=0.8

.control
set num_threads=1
save outp outn xota.cmfb outpl outnl xotal.cmfb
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
let forward = ((ac1.v(outp) + ac1.v(outn)) / 2) / ac1.v(xota.cmfb)
let divider = ac2.v(xota.cmfb) / ((ac2.v(outp) + ac2.v(outn)) / 2)
let loop = -forward * divider
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

let forwardl = ((ac1.v(outpl) + ac1.v(outnl)) / 2) / ac1.v(xotal.cmfb)
let dividerl = ac2.v(xotal.cmfb) / ((ac2.v(outpl) + ac2.v(outnl)) / 2)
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
