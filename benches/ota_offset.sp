* Curlew-IF OTA input-referred offset in the readout configuration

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
xc2p sump outp cap_cmim w=34.7u l=34.7u
xc1n sumn outn cap_cmim w=14.8u l=14.8u
xc2n sumn outn cap_cmim w=34.7u l=34.7u
xwsump sump 0 cparasitic c=200f
xwsumn sumn 0 cparasitic c=200f
xcapp outp vsum cap_cmim w=34.7u l=34.7u
xcapn outn vsum cap_cmim w=34.7u l=34.7u
xnextp outp vsum cap_cmim w=14.8u l=14.8u
xnextn outn vsum cap_cmim w=14.8u l=14.8u
xwoutp outp 0 cparasitic c=100f
xwoutn outn 0 cparasitic c=100f

* DC loop
* The capacitors carry no DC, so servos drive the summing nodes around vsum until the
* output difference is gone. The summing-node difference is then the offset, within
* 1/(50 A) of it. The CMFB node is servoed to put the output common mode at vocm.
edmp sump vsum outp outn 25
edmn sumn vsum outn outp 25
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 20
lservocm servocm xota.cmfb 1e8

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xota.cmfb)=0.33
.nodeset v(xota.np)=0.16 v(xota.nn)=0.16 v(xota.gcnp)=0.5 v(xota.gcnn)=0.5
.nodeset v(xota.dp)=0.8 v(xota.dn)=0.8 v(xota.gcpp)=0.4 v(xota.gcpn)=0.4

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
