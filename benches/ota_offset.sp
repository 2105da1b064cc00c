* Curlew-IF OTA input-referred offset in the readout configuration
.include benches/common/readout.sp

* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg

xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias

* readout loop at the reset code
vhigh high 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
xloop vdd 0 sump sumn sump sumn outp outn vsum vocm vtail vcascp vcascn vload high high
+ t0 t1 t2 t3 t4 readout

* DC loop
* The capacitors carry no DC, so servos drive the summing nodes around vsum until the
* output difference is gone. The summing-node difference is then the offset, within
* 1/(50 A) of it. The CMFB node is servoed to put the output common mode at vocm.
edmp sump vsum outp outn 25
edmn sumn vsum outn outp 25
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 20
lservocm servocm xloop.xota.cmfb 1e8

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xloop.xota.cmfb)=0.33
.nodeset v(xloop.xota.np)=0.16 v(xloop.xota.nn)=0.16 v(xloop.xota.gcnp)=0.5 v(xloop.xota.gcnn)=0.5
.nodeset v(xloop.xota.dp)=0.8 v(xloop.xota.dn)=0.8 v(xloop.xota.gcpp)=0.4 v(xloop.xota.gcpn)=0.4

.control
set num_threads=1
op
* sign of a source in series with the p input, so 5 mV planted there reads 5 mV
let vos_mv = 1000 * (v(sumn) - v(sump))
let out_diff_mv = 1000 * (v(outp) - v(outn))
let out_cm = (v(outp) + v(outn)) / 2
print out_diff_mv out_cm
if abs(out_cm - v(vocm)) > 0.02
  echo "error: the output common mode is more than 20 mV off vocm, so the operating point is wrong"
end
print vos_mv
.endc
.end
