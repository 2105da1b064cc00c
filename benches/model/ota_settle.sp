model parameters: OTA settling leak at the readout load over one readout slot
.include benches/common/clocks.sp
.include ip/curlew_if.sp

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg

xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias
xota vdd 0 sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload ota

* CMFB held in the amplifying phase, driven through standard-cell inverters
vhigh high 0 {vdd}
vlow low 0 0
xinva cma low vdd 0 sg13g2_inv_1
xinvb cmb high vdd 0 sg13g2_inv_1

* readout at code 16, as in the differential loop bench
xc1p fbp outp cap_cmim w=14.8u l=14.8u
xc2p fbp outp cap_cmim w=34.68u l=34.68u
xc1n fbn outn cap_cmim w=14.8u l=14.8u
xc2n fbn outn cap_cmim w=34.68u l=34.68u
* summing nodes: switch junctions, trim array and idle bank plates
xwsump fbp 0 cparasitic c=200f
xwsumn fbn 0 cparasitic c=200f
* output load while phie is high: capture bank, next section's C1, wiring and switches
xcapp outp vsum cap_cmim w=34.68u l=34.68u
xcapn outn vsum cap_cmim w=34.68u l=34.68u
xnextp outp vsum cap_cmim w=14.8u l=14.8u
xnextn outn vsum cap_cmim w=14.8u l=14.8u
xwoutp outp 0 cparasitic c=100f
xwoutn outn 0 cparasitic c=100f

* readout steps
* A source in series with each summing node puts the jump of a new readout on the OTA input:
* a new sample that differs by dv from the held one moves the summing node by beta dv at the
* instant the banks connect. The output then settles by dv/beta. The step up and the step
* down each start at a phi rise, and each is read at the phie fall of its slot and again
* three slots later.
.param dstep=0.26 tup={ts+tgap} tdown={5*ts+tgap}
vstepp sump fbp pwl(0 0 {tup} 0 {tup+tedge} {dstep/2} {tdown} {dstep/2} {tdown+tedge} 0)
vstepn sumn fbn pwl(0 0 {tup} 0 {tup+tedge} {-dstep/2} {tdown} {-dstep/2} {tdown+tedge} 0)

* DC operating point through resistors that hold the nodes for milliseconds
edmp servop vsum outp outn 5
edmn servon vsum outn outp 5
rservop servop fbp 1e9
rservon servon fbn 1e9
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 20
rservocm servocm xota.cmfb 1e9

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xota.cmfb)=0.33
.nodeset v(xota.np)=0.16 v(xota.nn)=0.16 v(xota.gcnp)=0.5 v(xota.gcnn)=0.5
.nodeset v(xota.dp)=0.8 v(xota.dn)=0.8 v(xota.gcpp)=0.4 v(xota.gcpn)=0.4
.nodeset v(xota.fnp)=0.15 v(xota.fnn)=0.15 v(xota.fnr)=0.15 v(xota.bnt)=0.65 v(xota.bnm)=0.55 v(xota.vrefn)=0.16
.nodeset v(xota.fdp)=0.8 v(xota.fdn)=0.8 v(xota.fdr)=0.8 v(xota.bpt)=0.4 v(xota.bpm)=0.4 v(xota.vrefp)=0.8

* read times as node voltages, since the control block cannot read .param values
vtimes times 0 pwl(0 -1 {tup-1n} 0 {tup+ts-tgap-tearly-tedge/2} 1 {tup+4*ts-tgap-tearly-tedge/2} 2
+ {tdown-1n} 3 {tdown+ts-tgap-tearly-tedge/2} 4 {tdown+4*ts-tgap-tearly-tedge/2} 5)
.option reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(times)
tran 0.05n 350n
let out = v(outp) - v(outn)
meas tran t_up_before when v(times)=0 cross=1
meas tran t_up_end when v(times)=1 cross=1
meas tran t_up_late when v(times)=2 cross=1
meas tran t_down_before when v(times)=3 cross=1
meas tran t_down_end when v(times)=4 cross=1
meas tran t_down_late when v(times)=5 cross=1
meas tran up_before find out at=t_up_before
meas tran up_end find out at=t_up_end
meas tran up_late find out at=t_up_late
meas tran down_before find out at=t_down_before
meas tran down_end find out at=t_down_end
meas tran down_late find out at=t_down_late
let leak_up = (up_end - up_late) / (up_before - up_late)
let leak_down = (down_end - down_late) / (down_before - down_late)
let step_up = up_late - up_before
let settle_leak = (leak_up + leak_down) / 2
print step_up leak_up leak_down settle_leak
.endc
.end
