model parameters: comparator trip ratio at two V1 levels, split into divider ratio and offset
.include benches/common/clocks.sp
.include ip/comparator.sp

* V2 follows V1 in the next slot, as in the comparator_trip row, while the search holds V1
* for 16 slots. We take the short hold because a 16-slot run costs five times as long, and the
* droop over the long hold, 0.21 mV at ff_hot in benches/comparator.sp, is 0.1% of D V1.
.param ratio=0.5 vdiff1=0.34 vcm=0.55 tr=1n
.param slot1=1 slot2=2 tlogic=0.3n
.csparam ts={ts} tr={tr} vcm={vcm} slot1={slot1} slot2={slot2}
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

* Bisection of V2/V1, seven runs at each V1. The second window is centred on the first result,
* since the two differ by the offset alone. A result at a window edge is undecided and is
* printed as such, so that the parameter script refuses it.
* Each run sets V1 and V2 by altering the two input sources in place, since alterparam
* needs a reset, which parses the deck again.
set levels = ( 0.34 0.17 )
set lo = 0.440
set hi = 0.580
let level = 0
let t1 = slot1*ts
let t1r = t1 + tr
let t2 = slot2*ts
let t2r = t2 + tr
let t3 = (slot2+1)*ts
let t3r = t3 + tr
foreach vdiff $levels
  let vp1 = vcm + $vdiff/2
  let vn1 = vcm - $vdiff/2
  set first_lo = "$lo"
  set first_hi = "$hi"
  repeat 7
    let mid = ($lo + $hi)/2
    set ratio = "$&mid"
    let vp2 = vcm + mid*$vdiff/2
    let vn2 = vcm - mid*$vdiff/2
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
    destroy all
  end
  let trip = ($lo + $hi)/2
  let at_edge = ($lo = $first_lo) + ($hi = $first_hi)
  if level = 0
    let trip_high = trip
    let edge_high = at_edge
    echo "v1_high = $vdiff"
    let lo_next = trip_high - 0.04
    let hi_next = trip_high + 0.04
    set lo = "$&lo_next"
    set hi = "$&hi_next"
  else
    let trip_low = trip
    let edge_low = at_edge
    echo "v1_low = $vdiff"
  end
  let level = level + 1
end
print trip_high trip_low edge_high edge_low
.endc
.end
