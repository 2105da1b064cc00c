* Curlew-IF OTA common-mode loop gain, CMFB held in the amplifying phase

* supply and bias current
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

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xota.cmfb)=0.33

.control
set num_threads=1
save outp outn xota.cmfb
ac dec 20 1e4 1e10

alter @vforce[acmag] = 0
alter cforce 1e-24
alter @ioutp[acmag] = 1u
alter @ioutn[acmag] = 1u
ac dec 20 1e4 1e10

* forward gain times return divider, sign turned so that negative feedback is positive
let forward = ((ac1.v(outp) + ac1.v(outn)) / 2) / ac1.v(xota.cmfb)
let divider = ac2.v(xota.cmfb) / ((ac2.v(outp) + ac2.v(outn)) / 2)
let loop = -forward * divider
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac ugf when loop_db = 0
meas ac phase_ugf find loop_deg at = ugf
meas ac loop0_db find loop_db at = 1e4
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let loop_gain_db = loop0_db
print pm_deg ugf_mhz loop_gain_db
.endc
.end
