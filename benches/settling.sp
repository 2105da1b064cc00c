* Curlew-IF OTA settling of readout steps through the readout switches
.include benches/common/clocks.sp
.include benches/common/readout.sp

* supply and bias current
vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg
* bias line from the pin
xwire_ibias ibias 0 cparasitic c=100f
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias

* readout phase, every slot
vread read_src 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {ts-2*tgap-2*tedge} {ts})
rread read_src read {rclk}

* reset code
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}

xloop vdd 0 sump sumn fbp fbn outp outn vsum vocm vtail vcascp vcascn vload read phie
+ t0 t1 t2 t3 t4 readout refresh=1

* readout steps
* A new readout that differs by dv from the held output jumps the summing node by about
* beta dv when the switches close. A source in series with each summing node makes that
* jump in the gap before a slot, while the switches are open. Each level is held for four
* slots, so the fourth readout is the settled value of the first. The levels give the
* output about 0 V, +28 mV, 0 V, +0.34 V, 0 V, -0.34 V and 0 V differential.
.param small=0.0275 large=0.334 tlevel={4*ts} tjump={-tgap/2}
vstepp sump fbp pwl(0 0
+ {tjump+1*tlevel} 0 {tjump+1*tlevel+tedge} {-small/2}
+ {tjump+2*tlevel} {-small/2} {tjump+2*tlevel+tedge} 0
+ {tjump+3*tlevel} 0 {tjump+3*tlevel+tedge} {-large/2}
+ {tjump+4*tlevel} {-large/2} {tjump+4*tlevel+tedge} 0
+ {tjump+5*tlevel} 0 {tjump+5*tlevel+tedge} {large/2}
+ {tjump+6*tlevel} {large/2} {tjump+6*tlevel+tedge} 0)
vstepn sumn fbn pwl(0 0
+ {tjump+1*tlevel} 0 {tjump+1*tlevel+tedge} {small/2}
+ {tjump+2*tlevel} {small/2} {tjump+2*tlevel+tedge} 0
+ {tjump+3*tlevel} 0 {tjump+3*tlevel+tedge} {large/2}
+ {tjump+4*tlevel} {large/2} {tjump+4*tlevel+tedge} 0
+ {tjump+5*tlevel} 0 {tjump+5*tlevel+tedge} {-large/2}
+ {tjump+6*tlevel} {-large/2} {tjump+6*tlevel+tedge} 0)

* DC operating point
* The summing nodes and the CMFB node hold charge only, so the bench sets their DC through
* inductors, which then carry that current through the transient and nothing more. A
* 1 Gohm resistor in their place loses to the switch leakage at 125 C and leaves the
* output common mode near 0.28 V. The CMFB servo has a gain of 1 from the output common
* mode, as the sense and refresh capacitors have, so the operating point is the one that
* the switched CMFB keeps.
* At 1e8 H the first time steps lost their precision and the transient stopped near t = 0
* at ss_cold. At 1e5 H the servo current still moves a summing node by well under 1 uV
* in the run.
edmp servop vsum outp outn 5
edmn servon vsum outn outp 5
lservop servop fbp 1e5
lservon servon fbn 1e5
raveragep outp average 1e9
raveragen outn average 1e9
ecm servocm vload average vocm 1
lservocm servocm xloop.xota.cmfb 1e5

* bank plates
* The open readout switches leave capacitor plates that only leakage sets at DC, and with
* them ngspice found no operating point at tt. A 1 Gohm resistor across each such switch
* sets its plate at DC, so each bank starts with the charge that the resonator leaves on
* it, and moves a plate by a few microvolts at most in a slot. The readout loop bridges
* its idle trim units itself.
rbridge_c1_sum_p xloop.c1_sum_p fbp 1e9
rbridge_c1_sum_n xloop.c1_sum_n fbn 1e9
rbridge_c1_in_p xloop.c1_in_p outp 1e9
rbridge_c1_in_n xloop.c1_in_n outn 1e9
rbridge_c2_sum_p xloop.c2_sum_p fbp 1e9
rbridge_c2_sum_n xloop.c2_sum_n fbn 1e9
rbridge_c2_out_p xloop.c2_out_p outp 1e9
rbridge_c2_out_n xloop.c2_out_n outn 1e9
rbridge_capture_sum_p xloop.capture_sum_p xloop.capture_p 1e9
rbridge_capture_sum_n xloop.capture_sum_n xloop.capture_n 1e9
rbridge_capture_p xloop.capture_p vsum 1e9
rbridge_capture_n xloop.capture_n vsum 1e9
rbridge_capture_out_p xloop.capture_out_p xloop.bus_p 1e9
rbridge_capture_out_n xloop.capture_out_n xloop.bus_n 1e9
rbridge_bus_p xloop.bus_p outn 1e9
rbridge_bus_n xloop.bus_n outp 1e9
rbridge_next_in_p xloop.next_in_p outp 1e9
rbridge_next_in_n xloop.next_in_n outn 1e9
rbridge_next_sum_p xloop.next_sum_p xloop.next_early_p 1e9
rbridge_next_sum_n xloop.next_sum_n xloop.next_early_n 1e9
rbridge_next_early_p xloop.next_early_p vsum 1e9
rbridge_next_early_n xloop.next_early_n vsum 1e9

* The whole-section decks' bias nodesets are left out. With them the transient stopped
* on ibias within 2 ps at ss_hot and ff_hot.
.nodeset v(outp)=0.48 v(outn)=0.48 v(sump)=0.45 v(sumn)=0.45 v(xloop.xota.cmfb)=0.33
.nodeset v(xloop.xota.np)=0.16 v(xloop.xota.nn)=0.16 v(xloop.xota.gcnp)=0.5 v(xloop.xota.gcnn)=0.5
.nodeset v(xloop.xota.dp)=0.8 v(xloop.xota.dn)=0.8 v(xloop.xota.gcpp)=0.4 v(xloop.xota.gcpn)=0.4

* At reltol 1e-4 no operating point is found at tt, and at 1e-3 the transient stops.
* chgtol is that of the whole-section decks, which cross the booster edges with it.
* With the default solver the first time step was cut to below 1e-16 s at every corner,
* and KLU starts each corner at 1e-13 s.
* itl2 lets each gmin step take up to 500 Newton iterations in place of 50. With the default
* ss_cold reached its operating point only through ngspice's transient fallback, which left
* the outputs 0.45 V apart; raising itl1 instead did not help. The other corners converge by
* source stepping at the same point as before.
.option method=gear reltol=2e-4 chgtol=3e-15 klu itl2=500

.control
set num_threads=1
save outp outn phie read vocm
tran 0.05n 990n
let out = v(outp) - v(outn)
let out_cm_error = (v(outp) + v(outn)) / 2 - v(vocm)

* Output samples at the fall of phie in slots 3, 4 and 7 of each level. Level k starts at slot 4k.
meas tran t03 when v(phie)=0.6 fall=4
meas tran t04 when v(phie)=0.6 fall=5
meas tran t07 when v(phie)=0.6 fall=8
meas tran t08 when v(phie)=0.6 fall=9
meas tran t11 when v(phie)=0.6 fall=12
meas tran t12 when v(phie)=0.6 fall=13
meas tran t15 when v(phie)=0.6 fall=16
meas tran t16 when v(phie)=0.6 fall=17
meas tran t19 when v(phie)=0.6 fall=20
meas tran t20 when v(phie)=0.6 fall=21
meas tran t23 when v(phie)=0.6 fall=24
meas tran t24 when v(phie)=0.6 fall=25
meas tran t27 when v(phie)=0.6 fall=28
meas tran v03 find out at=t03
meas tran cm03 find out_cm_error at=t03
meas tran v04 find out at=t04
meas tran v07 find out at=t07
meas tran v08 find out at=t08
meas tran v11 find out at=t11
meas tran v12 find out at=t12
meas tran v15 find out at=t15
meas tran v16 find out at=t16
meas tran v19 find out at=t19
meas tran v20 find out at=t20
meas tran v23 find out at=t23
meas tran v24 find out at=t24
meas tran v27 find out at=t27

* share of each step still to come at the end of its first slot
let step_small_mv = 1000 * (v07 - v03)
let step_large_mv = 1000 * (v15 - v11)
let error_small_up_pct = 100 * (v07 - v04) / (v07 - v03)
let error_small_down_pct = 100 * (v11 - v08) / (v11 - v07)
let error_large_up_pct = 100 * (v15 - v12) / (v15 - v11)
let error_large_down_pct = 100 * (v19 - v16) / (v19 - v15)
let error_negative_down_pct = 100 * (v23 - v20) / (v23 - v19)
let error_negative_up_pct = 100 * (v27 - v24) / (v27 - v23)
let settle_error_pct = abs(error_small_up_pct)
if abs(error_small_up_pct) > settle_error_pct
  let settle_error_pct = abs(error_small_up_pct)
end
if abs(error_small_down_pct) > settle_error_pct
  let settle_error_pct = abs(error_small_down_pct)
end
if abs(error_large_up_pct) > settle_error_pct
  let settle_error_pct = abs(error_large_up_pct)
end
if abs(error_large_down_pct) > settle_error_pct
  let settle_error_pct = abs(error_large_down_pct)
end
if abs(error_negative_down_pct) > settle_error_pct
  let settle_error_pct = abs(error_negative_down_pct)
end
if abs(error_negative_up_pct) > settle_error_pct
  let settle_error_pct = abs(error_negative_up_pct)
end
print step_small_mv step_large_mv
print error_small_up_pct error_small_down_pct error_large_up_pct error_large_down_pct error_negative_down_pct error_negative_up_pct

* The operating point can fall back to a wrong transient one (0.13 V low at tt in one case),
* so the output common mode is checked before the settling figure is given.
let out_cm_error_mv = 1000 * cm03
print out_cm_error_mv
if abs(out_cm_error_mv) < 50
  print settle_error_pct
else
  echo "error: the output common mode is more than 50 mV off vocm, so the operating point is wrong"
end
.endc
.end
