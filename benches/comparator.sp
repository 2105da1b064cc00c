comparator trip ratio and hold droop
.include benches/common/clocks.sp
.include ip/comparator.sp

* V1 in slot 1, V2 sixteen slots later, search outputs 0.3 ns after each phie fall
.param ratio=0.5 vdiff1=0.34 vcm=0.55 tr=1n
.param slot1=1 slot2=17 tlogic=0.3n
.csparam ts={ts} tr={tr} vcm={vcm} vdiff1={vdiff1} slot1={slot1} slot2={slot2}
.param tsv1={slot1*ts - tearly + tlogic} tsv2={slot2*ts - tearly + tlogic}
.param thold={(slot1+1)*ts - tearly + 2n} trelease={slot2*ts + tgap/2} tend={(slot2+1)*ts + 8n}

vsup vdd 0 {vdd}

* section outputs, through the OTA output resistance
* The outputs stay at V1 until the V2 slot, so the drift of the held nodes is leakage alone.
* Steps in between reach the floating plates through the open switches, but the plates are
* driven again in the V2 slot, so only charge lost from the held nodes moves the decision.
vvip vip_src 0 pwl(0 {vcm}
+ {slot1*ts} {vcm} {slot1*ts+tr} {vcm+vdiff1/2}
+ {slot2*ts} {vcm+vdiff1/2} {slot2*ts+tr} {vcm+ratio*vdiff1/2}
+ {(slot2+1)*ts} {vcm+ratio*vdiff1/2} {(slot2+1)*ts+tr} {vcm})
vvin vin_src 0 pwl(0 {vcm}
+ {slot1*ts} {vcm} {slot1*ts+tr} {vcm-vdiff1/2}
+ {slot2*ts} {vcm-vdiff1/2} {slot2*ts+tr} {vcm-ratio*vdiff1/2}
+ {(slot2+1)*ts} {vcm-ratio*vdiff1/2} {(slot2+1)*ts+tr} {vcm})
rvip vip_src vip 200
rvin vin_src vin 200
vvocm vocm_src 0 {vcm}
rvocm vocm_src vocm 200

* search logic stand-in
vsv1 sv1_src 0 pulse(0 {vdd} {tsv1} {tedge} {tedge} {ts-tedge} 10u)
vsv2 sv2_src 0 pulse(0 {vdd} {tsv2} {tedge} {tedge} {ts-tedge} 10u)
xbsv1 sv1 sv1_src vdd 0 sg13g2_buf_2
xbsv2 sv2 sv2_src vdd 0 sg13g2_buf_2

xdut vdd 0 vip vin vocm sv1 sv2 phie dec comparator

* logic input
xload decb dec vdd 0 sg13g2_inv_1

* The held plates float at DC and the operating point fails at ss_cold without a shunt.
* 1 Tohm moves a held node by less than 1 uV over the hold.
.option rshunt=1e12

* measurement times as node voltages
* The control block cannot read .param values, and netlist .meas results are lost on reset.
vtread tread 0 {tend-0.5n}
vthold thold 0 {thold}
vtrelease trelease 0 {trelease}

.tran 0.1n {tend}

.control
set num_threads=1
save v(vdd) v(dec) v(xdut.xp) v(xdut.xn) v(tread) v(thold) v(trelease)

* bisection of V2/V1, eight runs
* Each run sets V2 by altering the two input sources in place, since alterparam needs a
* reset, which parses the deck again.
set lo = 0.45
set hi = 0.57
let t1 = slot1*ts
let t1r = t1 + tr
let t2 = slot2*ts
let t2r = t2 + tr
let t3 = (slot2+1)*ts
let t3r = t3 + tr
let vp1 = vcm + vdiff1/2
let vn1 = vcm - vdiff1/2
repeat 8
  let mid = ($lo + $hi)/2
  set ratio = "$&mid"
  let vp2 = vcm + mid*vdiff1/2
  let vn2 = vcm - mid*vdiff1/2
  alter @vvip[pwl] = [ 0 $&vcm $&t1 $&vcm $&t1r $&vp1 $&t2 $&vp1 $&t2r $&vp2 $&t3 $&vp2 $&t3r $&vcm ]
  alter @vvin[pwl] = [ 0 $&vcm $&t1 $&vcm $&t1r $&vn1 $&t2 $&vn1 $&t2r $&vn2 $&t3 $&vn2 $&t3r $&vcm ]
  run

  let tread = v(tread)[0]
  let thold = v(thold)[0]
  let trelease = v(trelease)[0]
  meas tran dec_end find v(dec) at=$&tread
  meas tran vdd_end find v(vdd) at=$&tread
  meas tran xpa find v(xdut.xp) at=$&thold
  meas tran xpb find v(xdut.xp) at=$&trelease
  meas tran xna find v(xdut.xn) at=$&thold
  meas tran xnb find v(xdut.xn) at=$&trelease

  if dec_end > vdd_end/2
    set hi = "$ratio"
  else
    set lo = "$ratio"
  end

  * worst drift of either held node or of their difference, from 2 ns after the V1 sample
  * to the start of the V2 slot
  let drift = 1000*abs(xpb - xpa)
  if abs(xnb - xna) > abs(xpb - xpa)
    let drift = 1000*abs(xnb - xna)
  end
  let drift_diff = 1000*abs((xpb - xnb) - (xpa - xna))
  if drift_diff > drift
    let drift = drift_diff
  end
  echo "ratio $ratio dec $&dec_end drift_mv $&drift"
  set drift_last = "$&drift"
  destroy all
end

let trip_ratio = ($lo + $hi)/2
let droop_mv = $drift_last
print trip_ratio droop_mv
.endc
.end
