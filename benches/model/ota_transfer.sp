model parameters: OTA transfer over the output range, offset and input capacitance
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

* readout load of the offset bench less the feedback capacitors, which the servos replace
xcapp outp vsum cap_cmim w=34.7u l=34.7u
xcapn outn vsum cap_cmim w=34.7u l=34.7u
xnextp outp vsum cap_cmim w=14.8u l=14.8u
xnextn outn vsum cap_cmim w=14.8u l=14.8u
xwoutp outp 0 cparasitic c=100f
xwoutn outn 0 cparasitic c=100f

* DC loop to a target output
* Servos drive the summing nodes about vsum until the output difference is vtarget, so a
* sweep of vtarget reads the input that each output needs. The AC probes sit between the
* servos and the summing nodes and read the OTA's own input capacitance.
vtarget target 0 0
etargetp refp outn target 0 1
etargetn refn outp target 0 -1
edmp servop vsum outp refp 25
edmn servon vsum outn refn 25
vprobep servop sump dc 0 ac 0.5
vproben servon sumn dc 0 ac -0.5
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 20
lservocm servocm xota.cmfb 1e8

.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xota.cmfb)=0.33
.nodeset v(xota.np)=0.16 v(xota.nn)=0.16 v(xota.gcnp)=0.5 v(xota.gcnn)=0.5
.nodeset v(xota.dp)=0.8 v(xota.dn)=0.8 v(xota.gcpp)=0.4 v(xota.gcpn)=0.4

.control
set num_threads=1

* input capacitance at 10 MHz, with no output difference
ac lin 1 1e7 1e7
let c_in_ota = imag(vprobep#branch / v(sump)) / (2 * pi * 1e7)
set c_in_ota_value = "$&c_in_ota"

* The input offset is read the way the offset bench reads it.
op
let ota_offset = v(sumn) - v(sump)
set ota_offset_value = "$&ota_offset"

* differential output from -0.4 V to 0.4 V, the search's V1 with some margin
dc vtarget -0.4 0.4 0.02
let output = v(outp) - v(outn)
let input = v(sump) - v(sumn)
let point = 0
while point < length(output)
  let out_value = output[point]
  let in_value = input[point]
  echo "transfer_out_$&point = $&out_value"
  echo "transfer_in_$&point = $&in_value"
  let point = point + 1
end

* Figures are echoed after the last analysis. At ff_hot the sweep's 'Starting dynamic gmin
* stepping' note on stderr landed inside an earlier printed line and cut its name.
echo "c_in_ota = $c_in_ota_value"
echo "ota_offset = $ota_offset_value"
.endc
.end
