Curlew-IF OTA output range about vocm, DC, with the bias block
* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg

xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias
xota vdd 0 sump sumn outp outn vocm cma cmb vtail vcascp vcascn vload ota

* CMFB switches held in the amplifying phase
vcma cma 0 {vdd}
vcmb cmb 0 0

* output targets, vocm plus and minus half the swept difference
vdiff diff 0 0
bdp targetp 0 v = v(vocm) + v(diff) / 2
bdn targetn 0 v = v(vocm) - v(diff) / 2

* Fixture only: the inputs are servoed about vsum until the outputs sit on their targets,
* and the load gates until the output common mode sits on vocm. The DC gain is then the
* slope of the output difference against the input difference.
bsp sump 0 v = v(vsum) + 5 * ((v(outp) - v(targetp)) - (v(outn) - v(targetn)))
bsn sumn 0 v = v(vsum) - 5 * ((v(outp) - v(targetp)) - (v(outn) - v(targetn)))
bcm xota.cmfb 0 v = v(vload) + 20 * ((v(outp) + v(outn)) / 2 - v(vocm))

.nodeset v(outp)=0.48 v(outn)=0.48 v(xota.cmfb)=0.33

.control
set num_threads=1
dc vdiff -0.9 0.9 0.005
let gain_db = db(deriv(v(outp) - v(outn)) / deriv(v(sump) - v(sumn)))
let peak_db = vecmax(gain_db)
let limit_db = peak_db - 3
meas dc swing_low when gain_db=limit_db rise=1
meas dc swing_high when gain_db=limit_db fall=last
meas dc vocm_v find v(vocm) at=0
* differential swing about vocm at which the DC gain has fallen 3 dB
let swing_v = -swing_low * (-swing_low le swing_high) + swing_high * (swing_high lt -swing_low)
let out_high_v = vocm_v + swing_high / 2
let out_low_v = vocm_v + swing_low / 2
print peak_db vocm_v swing_v out_high_v out_low_v
.endc
.end
