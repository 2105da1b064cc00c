switch on-resistance at each node voltage, and bootstrap gate stress
vsup vdd 0 {vdd}

* summing-side nMOS, 10 mV across, source at vsum
* Each copy has the size of the switch it stands for in ip/th3.sp, ip/resonator.sp and ip/trim_array.sp.
.param vsum_level=0.3
vsum vsum 0 {vsum_level}
vearly early 0 {vsum_level+0.01}
xearly early vdd vsum 0 sg13_lv_nmos w=10u l=0.13u
vtrack track 0 {vsum_level+0.01}
xtrack track vdd vsum 0 sg13_lv_nmos w=5u l=0.13u
vc1read c1read 0 {vsum_level+0.01}
xc1read c1read vdd vsum 0 sg13_lv_nmos w=5u l=0.13u
vc2read c2read 0 {vsum_level+0.01}
xc2read c2read vdd vsum 0 sg13_lv_nmos w=8u l=0.13u
vc2cap c2cap 0 {vsum_level+0.01}
xc2cap c2cap vdd vsum 0 sg13_lv_nmos w=8u l=0.13u
vcapture capture 0 {vsum_level+0.01}
xcapture capture vdd vsum 0 sg13_lv_nmos w=16u l=0.13u
vtrimlsb trimlsb 0 {vsum_level+0.01}
xtrimlsb trimlsb vdd vsum 0 sg13_lv_nmos w=0.3u l=0.13u
vtrimmsb trimmsb 0 {vsum_level+0.01}
xtrimmsb trimmsb vdd vsum 0 sg13_lv_nmos w=2u l=0.13u

* enable, one slot high
ven en_src 0 pulse(0 {vdd} 2n 0.2n 0.2n 33n 70.1n)
ren en_src en 100

* bootstrapped switches across the signal range, 10 mV across
* The mute and quench shorts use the same switch at 0.55 V, so ron_boot_0p55 covers them.
va1 a1 0 0.28
vb1 b1 0 0.27
xboot1 vdd 0 a1 b1 en boot_switch
va2 a2 0 0.55
vb2 b2 0 0.54
xboot2 vdd 0 a2 b2 en boot_switch
va3 a3 0 0.80
vb3 b3 0 0.79
xboot3 vdd 0 a3 b3 en boot_switch

* stress copy, tracking a full-range input into a sampling capacitor
vsig sig_src 0 sin(0.54 0.26 10.7e6)
rsig sig_src sig 200
xstress vdd 0 sig held en boot_switch
xhold held 0 cap_cmim w=14.8u l=14.8u

.control
set num_threads=1
save vearly#branch vtrack#branch vc1read#branch vc2read#branch vc2cap#branch vcapture#branch
+ vtrimlsb#branch vtrimmsb#branch vb1#branch vb2#branch vb3#branch
+ vdd en sig held xstress.enb xstress.gate xstress.top xstress.bot xstress.ctl xstress.mid
tran 20p 280n

* summing side, from the operating point
let ron_early = 0.01/abs(i(vearly)[0])
let ron_track = 0.01/abs(i(vtrack)[0])
let ron_c1_read = 0.01/abs(i(vc1read)[0])
let ron_c2_read = 0.01/abs(i(vc2read)[0])
let ron_c2_capture = 0.01/abs(i(vc2cap)[0])
let ron_capture = 0.01/abs(i(vcapture)[0])
let ron_trim_lsb = 0.01/abs(i(vtrimlsb)[0])
let ron_trim_msb = 0.01/abs(i(vtrimmsb)[0])
print ron_early ron_track ron_c1_read ron_c2_read ron_c2_capture ron_capture ron_trim_lsb ron_trim_msb

* bootstrapped, 30 ns into the on time
meas tran i_boot_0p28 find i(vb1) at=32n
meas tran i_boot_0p55 find i(vb2) at=32n
meas tran i_boot_0p80 find i(vb3) at=32n
let ron_boot_0p28 = 0.01/abs(i_boot_0p28)
let ron_boot_0p55 = 0.01/abs(i_boot_0p55)
let ron_boot_0p80 = 0.01/abs(i_boot_0p80)
let ron_boot_max = (ron_boot_0p28 + ron_boot_0p55 + abs(ron_boot_0p28 - ron_boot_0p55))/2
let ron_boot_max = (ron_boot_max + ron_boot_0p80 + abs(ron_boot_max - ron_boot_0p80))/2
print ron_boot_0p28 ron_boot_0p55 ron_boot_0p80

* gate-source and gate-drain of every booster device
let g = v(xstress.gate)
let t = v(xstress.top)
let bt = v(xstress.bot)
let c = v(xstress.ctl)
let md = v(xstress.mid)
let eb = v(xstress.enb)
let e = v(en)
let dd = v(vdd)
let gate_pairs = abs(g - v(sig))
let gate_pairs = (gate_pairs + abs(g - v(held)) + abs(gate_pairs - abs(g - v(held))))/2
let gate_pairs = (gate_pairs + abs(g - t) + abs(gate_pairs - abs(g - t)))/2
let gate_pairs = (gate_pairs + abs(g - dd) + abs(gate_pairs - abs(g - dd)))/2
let gate_pairs = (gate_pairs + abs(g - bt) + abs(gate_pairs - abs(g - bt)))/2
let gate_pairs = (gate_pairs + abs(g - c) + abs(gate_pairs - abs(g - c)))/2
let gate_pairs = (gate_pairs + abs(c - t) + abs(gate_pairs - abs(c - t)))/2
let gate_pairs = (gate_pairs + abs(e - c) + abs(gate_pairs - abs(e - c)))/2
let gate_pairs = (gate_pairs + abs(e - bt) + abs(gate_pairs - abs(e - bt)))/2
let gate_pairs = (gate_pairs + abs(e - dd) + abs(gate_pairs - abs(e - dd)))/2
let gate_pairs = (gate_pairs + abs(dd - md) + abs(gate_pairs - abs(dd - md)))/2
let gate_pairs = (gate_pairs + abs(eb - md) + abs(gate_pairs - abs(eb - md)))/2
let gate_pairs = (gate_pairs + abs(eb - bt) + abs(gate_pairs - abs(eb - bt)))/2
let vgs_max = vecmax(gate_pairs)
let drain_pairs = abs(t - dd)
let drain_pairs = (drain_pairs + abs(g - md) + abs(drain_pairs - abs(g - md)))/2
let drain_pairs = (drain_pairs + abs(c - dd) + abs(drain_pairs - abs(c - dd)))/2
let drain_pairs = (drain_pairs + abs(c - bt) + abs(drain_pairs - abs(c - bt)))/2
let drain_pairs = (drain_pairs + abs(bt) + abs(drain_pairs - abs(bt)))/2
let drain_pairs = (drain_pairs + abs(v(sig) - v(held)) + abs(drain_pairs - abs(v(sig) - v(held))))/2
let vds_max = vecmax(drain_pairs)
print ron_boot_max vgs_max vds_max
.endc
.end
