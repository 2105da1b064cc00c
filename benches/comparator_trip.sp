comparator trip ratio, V2 one slot after V1
.include benches/common/clocks.sp
.include ip/comparator.sp

* The 16-slot hold belongs to benches/comparator.sp, which prints the droop. Here V2
* follows V1 in the next slot, so a run is 113 ns and a mismatch sample stays short.
.param ratio=0.5 vdiff1=0.34 vcm=0.55 tr=1n
.param slot1=1 slot2=2 tlogic=0.3n
.csparam ts={ts} tr={tr} vcm={vcm} vdiff1={vdiff1} slot1={slot1} slot2={slot2}
.param tsv1={slot1*ts - tearly + tlogic} tsv2={slot2*ts - tearly + tlogic}
.param tend={(slot2+1)*ts + 8n}

vsup vdd 0 {vdd}

* section outputs, through the OTA output resistance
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

* floating plates, see benches/comparator.sp
* At the section's reltol of 1e-3 the trip ratio moved by up to 0.009 with the time step,
* so the deck tightens it.
.option rshunt=1e12 reltol=1e-4

* read time as a node voltage, since the control block cannot read .param values
vtread tread 0 {tend-0.5n}

.tran 0.1n {tend}

.control
set num_threads=1
save v(vdd) v(dec) v(tread)

* bisection of V2/V1 over 0.490 to 0.524, four runs, to within 0.0011
* The window is wider than the accepted band on both sides, so a comparator that trips
* outside it ends 0.0011 inside an edge of the window and still reads outside the band.
* Each run sets V2 by altering the two input sources in place. alterparam needs a reset,
* which parses the deck again and cost about 14% of the bench for the same decisions.
set lo = 0.490
set hi = 0.524
let t1 = slot1*ts
let t1r = t1 + tr
let t2 = slot2*ts
let t2r = t2 + tr
let t3 = (slot2+1)*ts
let t3r = t3 + tr
let vp1 = vcm + vdiff1/2
let vn1 = vcm - vdiff1/2
repeat 4
  let mid = ($lo + $hi)/2
  set ratio = "$&mid"
  let vp2 = vcm + mid*vdiff1/2
  let vn2 = vcm - mid*vdiff1/2
  alter @vvip[pwl] = [ 0 $&vcm $&t1 $&vcm $&t1r $&vp1 $&t2 $&vp1 $&t2r $&vp2 $&t3 $&vp2 $&t3r $&vcm ]
  alter @vvin[pwl] = [ 0 $&vcm $&t1 $&vcm $&t1r $&vn1 $&t2 $&vn1 $&t2r $&vn2 $&t3 $&vn2 $&t3r $&vcm ]
  run

  let tread = v(tread)[0]
  meas tran dec_end find v(dec) at=$&tread
  meas tran vdd_end find v(vdd) at=$&tread
  if dec_end > vdd_end/2
    set hi = "$ratio"
  else
    set lo = "$ratio"
  end
  echo "ratio $ratio dec $&dec_end"
  destroy all
end

let trip_ratio = ($lo + $hi)/2
print trip_ratio
.endc
.end
