* Curlew-IF output noise estimate, OTA in the readout phase
.include benches/common/readout.sp

* ngspice has no periodic noise analysis, so the figure is an estimate. This
* deck runs .noise on the OTA in its readout configuration and hands the
* integrated output noise, the temperature and the corner's C1 parts and C2 to
* scripts/noise_estimate.tcl through noise.txt, which folds, shapes and adds
* the kT/C terms at the trim code of the corner.

* supply and bias current
vsup vdd 0 dc {vdd} ac 1
ibias vdd ibias dc 10u
ribias vdd ibias 100meg

xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias

* readout loop, C1 with its trim array at code 12
* The search ends at codes 10 to 14, which move the feedback factor by under 0.5%.
vhigh high 0 {vdd}
.param code=12
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
xloop vdd 0 sump sumn sump sumn outp outn vsum vocm vtail vcascp vcascn vload high high
+ t0 t1 t2 t3 t4 readout

* DC operating point
* Set through inductors that are open over the sweep, as in the differential
* loop bench. The servos are controlled sources, so they add no noise of their own.
edmp servop vsum outp outn 5
edmn servon vsum outn outp 5
lservop servop sump 1e8
lservon servon sumn 1e8
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 20
lservocm servocm xloop.xota.cmfb 1e8

* corner values of the C1 parts and C2 and the temperature for the script
* The drawn trim array's wiring (12 fF at code 31 on the trim bench at tt) is left out, so
* kT/C1 reads up to 3% high.
vmeasure1 measure1 0 dc 0 ac 1
xmeasure1 measure1 0 cap_cmim w=12.275u l=12.275u
vmeasureu measureu 0 dc 0 ac 1
xmeasureu measureu 0 cap_cmim w=1.96u l=1.96u
vmeasure2 measure2 0 dc 0 ac 1
xmeasure2 measure2 0 cap_cmim w=34.7u l=34.7u
btemperature temperature 0 v = temper

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xloop.xota.cmfb)=0.33
.nodeset v(xloop.xota.np)=0.16 v(xloop.xota.nn)=0.16 v(xloop.xota.gcnp)=0.5 v(xloop.xota.gcnn)=0.5
.nodeset v(xloop.xota.dp)=0.8 v(xloop.xota.dn)=0.8 v(xloop.xota.gcpp)=0.4 v(xloop.xota.gcpn)=0.4

.control
set num_threads=1
op
let temperature_c = v(temperature)
let out_cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))
print out_cm_error_mv
echo "temperature_c $&temperature_c" > noise.txt

ac lin 1 1e6 1e6
let c1_fixed_f = mag(i(vmeasure1)) / (2 * pi * 1e6)
let c1_unit_f = mag(i(vmeasureu)) / (2 * pi * 1e6)
let c2_f = mag(i(vmeasure2)) / (2 * pi * 1e6)
echo "c1_fixed_f $&c1_fixed_f" >> noise.txt
echo "c1_unit_f $&c1_unit_f" >> noise.txt
echo "c2_f $&c2_f" >> noise.txt

* whole band of the readout-phase output noise, differential
noise v(outp, outn) vsup dec 20 1e3 1e10
let ota_noise_vrms = onoise_total

* A wrong operating point still gives a noise figure, so the line is left out and the
* estimate fails on its missing key.
if abs(op1.out_cm_error_mv) < 20
  echo "ota_noise_vrms $&ota_noise_vrms" >> noise.txt
else
  echo "error: the output common mode is more than 20 mV off vocm, so the operating point is wrong"
end

let ota_noise_uvrms = ota_noise_vrms * 1e6
echo "note: ota_noise_uvrms is the readout-phase output noise from 1 kHz to 10 GHz before folding, an input to the estimate"
print ota_noise_uvrms
.endc
.end
