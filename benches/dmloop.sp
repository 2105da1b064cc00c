* Curlew-IF OTA differential loop gain in the readout configuration, heavy and light load

* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg
ibiasl vdd ibiasl dc 10u
ribiasl vdd ibiasl 100meg

* Two copies of the readout loop run side by side. The heavy copy carries the
* load of phie high (capture bank, next section's C1, output wiring). The
* light copy carries the load of the last 3 ns of a slot, when the capture,
* store and next-section switches are open and only the wiring is left on the
* outputs besides the OTA's own CMFB capacitors.

* heavy load
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias
xota vdd 0 sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload ota

* CMFB held in the amplifying phase, driven through standard-cell inverters
vhigh high 0 {vdd}
vlow low 0 0
xinva cma low vdd 0 sg13g2_inv_1
xinvb cmb high vdd 0 sg13g2_inv_1

* feedback capacitors C1 + C2 from each output to its summing node
xc1p fbp outp cap_cmim w=14.8u l=14.8u
xc2p fbp outp cap_cmim w=34.68u l=34.68u
xc1n fbn outn cap_cmim w=14.8u l=14.8u
xc2n fbn outn cap_cmim w=34.68u l=34.68u
* summing nodes: switch junctions, trim array and idle bank plates
xwsump fbp 0 cparasitic c=200f
xwsumn fbn 0 cparasitic c=200f

* output load: capture bank, next section's C1, output wiring and switches
xcapp outp vsum cap_cmim w=34.68u l=34.68u
xcapn outn vsum cap_cmim w=34.68u l=34.68u
xnextp outp vsum cap_cmim w=14.8u l=14.8u
xnextn outn vsum cap_cmim w=14.8u l=14.8u
xwoutp outp 0 cparasitic c=100f
xwoutn outn 0 cparasitic c=100f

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
lservocm servocm xota.cmfb 1e8

* light load, same loop without the capture bank and the next section's C1
xbiasl vdd 0 ibiasl vsuml vocml vkpl vknl vtaill vcascpl vcascnl vloadl bias
xotal vdd 0 sumpl sumnl outpl outnl vocml cmal cmbl vtaill vcascpl vcascnl vloadl ota
xinval cmal low vdd 0 sg13g2_inv_1
xinvbl cmbl high vdd 0 sg13g2_inv_1
xc1pl fbpl outpl cap_cmim w=14.8u l=14.8u
xc2pl fbpl outpl cap_cmim w=34.68u l=34.68u
xc1nl fbnl outnl cap_cmim w=14.8u l=14.8u
xc2nl fbnl outnl cap_cmim w=34.68u l=34.68u
xwsumpl fbpl 0 cparasitic c=200f
xwsumnl fbnl 0 cparasitic c=200f
xwoutpl outpl 0 cparasitic c=100f
xwoutnl outnl 0 cparasitic c=100f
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
lservocml servocml xotal.cmfb 1e8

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
