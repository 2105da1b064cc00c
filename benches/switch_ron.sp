switch on-resistance at the bias block's node voltages, settling time constants and bootstrap gate stress

* supply and bias
vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias

* summing-side nMOS, source at vsum, 10 mV across
* Each copy has the size of the switch it stands for in ip/th3.sp, ip/resonator.sp and
* ip/trim_array.sp, where bits 2 to 4 have one piece for each half of their units. The
* buffers copy vsum so the test currents do not load the bias block.
esource sumcopy 0 vsum 0 1
edrain sumplus 0 vsum 0 1
vearly early sumplus 0.01
xearly early vdd sumcopy 0 sg13_lv_nmos w=10u l=0.13u
vtrack track sumplus 0.01
xtrack track vdd sumcopy 0 sg13_lv_nmos w=5u l=0.13u
vc1read c1read sumplus 0.01
xc1read c1read vdd sumcopy 0 sg13_lv_nmos w=5u l=0.13u
vc2read c2read sumplus 0.01
xc2read c2read vdd sumcopy 0 sg13_lv_nmos w=8u l=0.13u
vselect select sumplus 0.01
xselect select vdd sumcopy 0 sg13_lv_nmos w=8u l=0.13u
vcapture capture sumplus 0.01
xcapture capture vdd sumcopy 0 sg13_lv_nmos w=16u l=0.13u
vtrim0 trim0 sumplus 0.01
xtrim0 trim0 vdd sumcopy 0 sg13_lv_nmos w=0.15u l=0.13u
vtrim1 trim1 sumplus 0.01
xtrim1 trim1 vdd sumcopy 0 sg13_lv_nmos w=0.3u l=0.13u
vtrim2 trim2 sumplus 0.01
xtrim2 trim2 vdd sumcopy 0 sg13_lv_nmos w=0.3u l=0.13u
vtrim3 trim3 sumplus 0.01
xtrim3 trim3 vdd sumcopy 0 sg13_lv_nmos w=0.6u l=0.13u
vtrim4 trim4 sumplus 0.01
xtrim4 trim4 vdd sumcopy 0 sg13_lv_nmos w=1.2u l=0.13u

* capacitors at the corner, read by a 1 MHz AC current
vmeasure1 measure1 0 dc 0 ac 1
xmeasure1 measure1 0 cap_cmim w=12.275u l=12.275u
vmeasureu measureu 0 dc 0 ac 1
xmeasureu measureu 0 cap_cmim w=1.96u l=1.96u
vmeasure2 measure2 0 dc 0 ac 1
xmeasure2 measure2 0 cap_cmim w=34.7u l=34.7u

* enable, one slot high
ven en_src 0 pulse(0 {vdd} 2n 0.2n 0.2n 33n 70.1n)
ren en_src en 100

* bootstrapped switches at the ends of the output range and at vocm, 10 mV across
* The mute and quench shorts use the same switch near vocm, so ron_boot_vocm covers them.
va1 a1 0 0.28
vb1 b1 0 0.27
xboot1 vdd 0 a1 b1 en boot_switch
eboot2 a2 0 vocm 0 1
vb2 a2 b2 0.01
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

* node voltages and capacitors
op
let vsum_v = v(vsum)
let vocm_v = v(vocm)
let ron_early = 0.01/abs(i(vearly))
let ron_track = 0.01/abs(i(vtrack))
let ron_c1_read = 0.01/abs(i(vc1read))
let ron_c2_read = 0.01/abs(i(vc2read))
let ron_select = 0.01/abs(i(vselect))
let ron_capture = 0.01/abs(i(vcapture))
let ron_trim0 = 0.01/abs(i(vtrim0))
let ron_trim1 = 0.01/abs(i(vtrim1))
let ron_trim2 = 0.01/abs(i(vtrim2))
let ron_trim3 = 0.01/abs(i(vtrim3))
let ron_trim4 = 0.01/abs(i(vtrim4))
print vsum_v vocm_v
print ron_early ron_track ron_c1_read ron_c2_read ron_select ron_capture
print ron_trim0 ron_trim1 ron_trim2 ron_trim3 ron_trim4

ac lin 1 1e6 1e6
let c1_fixed = mag(i(vmeasure1)) / (2 * pi * 1e6)
let c_unit = mag(i(vmeasureu)) / (2 * pi * 1e6)
let c2 = mag(i(vmeasure2)) / (2 * pi * 1e6)

* bootstrapped, 30 ns into the on time
save vb1#branch vb2#branch vb3#branch
+ vdd en sig held xstress.enb xstress.gate xstress.top xstress.bot xstress.ctl xstress.mid
tran 20p 280n
meas tran i_boot_low find i(vb1) at=32n
meas tran i_boot_vocm find i(vb2) at=32n
meas tran i_boot_high find i(vb3) at=32n
let ron_boot_low = 0.01/abs(i_boot_low)
let ron_boot_vocm = 0.01/abs(i_boot_vocm)
let ron_boot_high = 0.01/abs(i_boot_high)
let ron_boot_max = (ron_boot_low + ron_boot_vocm + abs(ron_boot_low - ron_boot_vocm))/2
let ron_boot_max = (ron_boot_max + ron_boot_high + abs(ron_boot_max - ron_boot_high))/2
print ron_boot_low ron_boot_vocm ron_boot_high ron_boot_max

* settling time constants
* Tracking and capture end at the phie fall, 31.2 ns into the slot, and a readout
* lasts the 33.8 ns phase. Settling to 0.3% takes ln(1/0.003) = 5.81 time constants,
* so the budgets are 5.37 ns and 5.82 ns. Each path is taken with the largest
* bootstrapped Ron, its own switches in series and C1 at code 31, and a trim bit with
* its own switch against its units. The readout figures leave out the OTA, whose own
* settling is judged by the whole-circuit benches. C1 at code 31 adds the drawn trim
* array's wiring, 12.2 fF on the trim bench at tt.
let c1_max = ac1.c1_fixed + 31 * ac1.c_unit + 12.2e-15
let tau_budget_track_ns = 31.2 / 5.81
let tau_budget_read_ns = 33.8 / 5.81
let tau_track_ns = 1e9 * (200 + ron_boot_max + op1.ron_track + op1.ron_early) * c1_max
let tau_trim0_ns = 1e9 * op1.ron_trim0 * ac1.c_unit
let tau_trim1_ns = 1e9 * op1.ron_trim1 * 2 * ac1.c_unit
let tau_trim2_ns = 1e9 * op1.ron_trim2 * 2 * ac1.c_unit
let tau_trim3_ns = 1e9 * op1.ron_trim3 * 4 * ac1.c_unit
let tau_trim4_ns = 1e9 * op1.ron_trim4 * 8 * ac1.c_unit
let tau_c1_read_ns = 1e9 * (ron_boot_max + op1.ron_c1_read) * c1_max
let tau_c2_read_ns = 1e9 * (ron_boot_max + op1.ron_c2_read) * ac1.c2
let tau_capture_ns = 1e9 * (2 * ron_boot_max + op1.ron_select + op1.ron_capture) * ac1.c2
print tau_budget_track_ns tau_budget_read_ns
print tau_track_ns tau_trim0_ns tau_trim1_ns tau_trim2_ns tau_trim3_ns tau_trim4_ns
print tau_c1_read_ns tau_c2_read_ns tau_capture_ns

* largest time constant as a share of its budget
let share = tau_track_ns / tau_budget_track_ns
let share = (share + tau_capture_ns / tau_budget_track_ns + abs(share - tau_capture_ns / tau_budget_track_ns))/2
let share = (share + tau_c1_read_ns / tau_budget_read_ns + abs(share - tau_c1_read_ns / tau_budget_read_ns))/2
let share = (share + tau_c2_read_ns / tau_budget_read_ns + abs(share - tau_c2_read_ns / tau_budget_read_ns))/2
let share = (share + tau_trim0_ns / tau_budget_track_ns + abs(share - tau_trim0_ns / tau_budget_track_ns))/2
let share = (share + tau_trim1_ns / tau_budget_track_ns + abs(share - tau_trim1_ns / tau_budget_track_ns))/2
let share = (share + tau_trim2_ns / tau_budget_track_ns + abs(share - tau_trim2_ns / tau_budget_track_ns))/2
let share = (share + tau_trim3_ns / tau_budget_track_ns + abs(share - tau_trim3_ns / tau_budget_track_ns))/2
let share = (share + tau_trim4_ns / tau_budget_track_ns + abs(share - tau_trim4_ns / tau_budget_track_ns))/2
let settle_share = share
print settle_share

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
print vgs_max vds_max
.endc
.end
