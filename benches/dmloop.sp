* Curlew-IF OTA differential loop gain in the readout configuration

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

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xota.cmfb)=0.33

.control
set num_threads=1
save sump sumn fbp fbn outp outn vprobep#branch vproben#branch
ac dec 20 1e4 1e10

* current injection
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = -0.5
ac dec 20 1e4 1e10

* double-injection return ratio, Tv from the first run and Ti from the second
let tv = -(ac1.v(fbp) - ac1.v(fbn)) / (ac1.v(sump) - ac1.v(sumn))
let ireturn = -(ac2.vprobep#branch - ac2.vproben#branch)
let iforward = ireturn + 1
let ti = -ireturn / iforward
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let gain = (ac1.v(outp) - ac1.v(outn)) / (ac1.v(sump) - ac1.v(sumn))
let gain_db = db(gain)

meas ac ugf when loop_db = 0
meas ac phase_ugf find loop_deg at = ugf
meas ac loop0_db find loop_db at = 1e4
meas ac a0_db find gain_db at = 1e4
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
let dc_gain_db = a0_db
let loop_gain_db = loop0_db
let feedback_factor = 10^((loop0_db - a0_db) / 20)
print pm_deg ugf_mhz dc_gain_db loop_gain_db feedback_factor
.endc
.end
