model parameters: C1 by trim code, C2 of every bank and the summing-node load, by 1 MHz AC
.include ip/curlew_if.sp

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias

* A copy of vsum takes the sense currents, so they do not load the bias block.
esum sumref 0 vsum 0 1
evocm ocmref 0 vocm 0 1

* trim code through the section's own logic-input buffers, as in the circuit
.param code=0
vt0 lg_t0 0 0
vt1 lg_t1 0 0
vt2 lg_t2 0 0
vt3 lg_t3 0 0
vt4 lg_t4 0 0
xbuf_t0 t0 lg_t0 vdd 0 sg13g2_buf_2
xbuf_t1 t1 lg_t1 vdd 0 sg13g2_buf_2
xbuf_t2 t2 lg_t2 vdd 0 sg13g2_buf_2
xbuf_t3 t3 lg_t3 vdd 0 sg13g2_buf_2
xbuf_t4 t4 lg_t4 vdd 0 sg13g2_buf_2

* switch drives, all open, and path 1 bank 0 readout for the summing-node load
vread1 read1 0 0
vread1_0 read1_0 0 0
vidle idle 0 0

xres vdd 0 outp outn sump sumn vsum vkp vkn
+ c1_in_p1 c1_in_n1 c1_in_p2 c1_in_n2 c1_in_p3 c1_in_n3
+ c1_sum_p1 c1_sum_n1 c1_sum_p2 c1_sum_n2 c1_sum_p3 c1_sum_n3
+ t0 t1 t2 t3 t4 read1 idle idle
+ read1_0 idle idle idle idle idle
+ idle idle idle idle idle idle
+ idle idle idle idle resonator

* The track-and-hold's summing-side switches hang on the C1 plates too.
xtrack vdd 0 ocmref ocmref vsum
+ c1_in_p1 c1_in_n1 c1_in_p2 c1_in_n2 c1_in_p3 c1_in_n3
+ c1_sum_p1 c1_sum_n1 c1_sum_p2 c1_sum_n2 c1_sum_p3 c1_sum_n3
+ idle idle idle idle idle idle idle idle idle idle th3

* outputs and summing nodes at their levels, through a source impedance
rop outp ocmref 10
ron outn ocmref 10
vsump sump_src 0 dc 0 ac 0
vsumn sumn_src 0 dc 0 ac 0
esump sump_dc sump_src vsum 0 1
esumn sumn_dc sumn_src vsum 0 1
rsump sump_dc sump_meter 1
rsumn sumn_dc sumn_meter 1
vmsump sump_meter sump 0
vmsumn sumn_meter sumn 0

* drive on the input plates of C1 and the output plates of C2
vdrive drive_src 0 dc 0 ac 1
edrive drive drive_src vocm 0 1
.param rdrive=10
rin_p1 drive c1_in_p1 {rdrive}
rin_n1 drive c1_in_n1 {rdrive}
rin_p2 drive c1_in_p2 {rdrive}
rin_n2 drive c1_in_n2 {rdrive}
rin_p3 drive c1_in_p3 {rdrive}
rin_n3 drive c1_in_n3 {rdrive}
rout_p1_0 drive xres.c2_out_p1_0 {rdrive}
rout_n1_0 drive xres.c2_out_n1_0 {rdrive}
rout_p1_1 drive xres.c2_out_p1_1 {rdrive}
rout_n1_1 drive xres.c2_out_n1_1 {rdrive}
rout_p2_0 drive xres.c2_out_p2_0 {rdrive}
rout_n2_0 drive xres.c2_out_n2_0 {rdrive}
rout_p2_1 drive xres.c2_out_p2_1 {rdrive}
rout_n2_1 drive xres.c2_out_n2_1 {rdrive}
rout_p3_0 drive xres.c2_out_p3_0 {rdrive}
rout_n3_0 drive xres.c2_out_n3_0 {rdrive}
rout_p3_1 drive xres.c2_out_p3_1 {rdrive}
rout_n3_1 drive xres.c2_out_n3_1 {rdrive}

* current meters from the summing plates to the vsum copy
* Each meter has a resistor that the summing-node run raises to open it.
.param rmeter=1
vm_c1_p1 c1_sum_p1 mc1_p1 0
vm_c1_n1 c1_sum_n1 mc1_n1 0
vm_c1_p2 c1_sum_p2 mc1_p2 0
vm_c1_n2 c1_sum_n2 mc1_n2 0
vm_c1_p3 c1_sum_p3 mc1_p3 0
vm_c1_n3 c1_sum_n3 mc1_n3 0
rm_c1_p1 mc1_p1 sumref {rmeter}
rm_c1_n1 mc1_n1 sumref {rmeter}
rm_c1_p2 mc1_p2 sumref {rmeter}
rm_c1_n2 mc1_n2 sumref {rmeter}
rm_c1_p3 mc1_p3 sumref {rmeter}
rm_c1_n3 mc1_n3 sumref {rmeter}
vm_c2_p1_0 xres.c2_sum_p1_0 mc2_p1_0 0
vm_c2_n1_0 xres.c2_sum_n1_0 mc2_n1_0 0
vm_c2_p1_1 xres.c2_sum_p1_1 mc2_p1_1 0
vm_c2_n1_1 xres.c2_sum_n1_1 mc2_n1_1 0
vm_c2_p2_0 xres.c2_sum_p2_0 mc2_p2_0 0
vm_c2_n2_0 xres.c2_sum_n2_0 mc2_n2_0 0
vm_c2_p2_1 xres.c2_sum_p2_1 mc2_p2_1 0
vm_c2_n2_1 xres.c2_sum_n2_1 mc2_n2_1 0
vm_c2_p3_0 xres.c2_sum_p3_0 mc2_p3_0 0
vm_c2_n3_0 xres.c2_sum_n3_0 mc2_n3_0 0
vm_c2_p3_1 xres.c2_sum_p3_1 mc2_p3_1 0
vm_c2_n3_1 xres.c2_sum_n3_1 mc2_n3_1 0
rm_c2_p1_0 mc2_p1_0 sumref {rmeter}
rm_c2_n1_0 mc2_n1_0 sumref {rmeter}
rm_c2_p1_1 mc2_p1_1 sumref {rmeter}
rm_c2_n1_1 mc2_n1_1 sumref {rmeter}
rm_c2_p2_0 mc2_p2_0 sumref {rmeter}
rm_c2_n2_0 mc2_n2_0 sumref {rmeter}
rm_c2_p2_1 mc2_p2_1 sumref {rmeter}
rm_c2_n2_1 mc2_n2_1 sumref {rmeter}
rm_c2_p3_0 mc2_p3_0 sumref {rmeter}
rm_c2_n3_0 mc2_n3_0 sumref {rmeter}
rm_c2_p3_1 mc2_p3_1 sumref {rmeter}
rm_c2_n3_1 mc2_n3_1 sumref {rmeter}

.csparam vdd_volts={vdd}

.control
set num_threads=1
let omega = 2 * pi * 1e6

* C1 of each path and side at every code: current into the summing plate per volt across
* Figures go through shell variables, since each analysis opens a plot of its own.
let code = 0
while code < 32
  alter @vt0[dc] = (code - 2 * floor(code / 2)) * vdd_volts
  alter @vt1[dc] = (floor(code / 2) - 2 * floor(code / 4)) * vdd_volts
  alter @vt2[dc] = (floor(code / 4) - 2 * floor(code / 8)) * vdd_volts
  alter @vt3[dc] = (floor(code / 8) - 2 * floor(code / 16)) * vdd_volts
  alter @vt4[dc] = floor(code / 16) * vdd_volts
  ac lin 1 1e6 1e6
  let c1_p1 = imag(vm_c1_p1#branch / (v(c1_in_p1) - v(c1_sum_p1))) / omega
  let c1_n1 = imag(vm_c1_n1#branch / (v(c1_in_n1) - v(c1_sum_n1))) / omega
  let c1_p2 = imag(vm_c1_p2#branch / (v(c1_in_p2) - v(c1_sum_p2))) / omega
  let c1_n2 = imag(vm_c1_n2#branch / (v(c1_in_n2) - v(c1_sum_n2))) / omega
  let c1_p3 = imag(vm_c1_p3#branch / (v(c1_in_p3) - v(c1_sum_p3))) / omega
  let c1_n3 = imag(vm_c1_n3#branch / (v(c1_in_n3) - v(c1_sum_n3))) / omega
  let c1_path1 = (c1_p1 + c1_n1) / 2
  let c1_path2 = (c1_p2 + c1_n2) / 2
  let c1_path3 = (c1_p3 + c1_n3) / 2
  let index = code
  echo "c1_code_$&index = $&c1_path1"
  echo "c1_path2_code_$&index = $&c1_path2"
  echo "c1_path3_code_$&index = $&c1_path3"
  if index = 16
    set c1_read = "$&c1_path1"
    let c2_1_0 = (imag(vm_c2_p1_0#branch / (v(xres.c2_out_p1_0) - v(xres.c2_sum_p1_0))) + imag(vm_c2_n1_0#branch / (v(xres.c2_out_n1_0) - v(xres.c2_sum_n1_0)))) / (2 * omega)
    let c2_1_1 = (imag(vm_c2_p1_1#branch / (v(xres.c2_out_p1_1) - v(xres.c2_sum_p1_1))) + imag(vm_c2_n1_1#branch / (v(xres.c2_out_n1_1) - v(xres.c2_sum_n1_1)))) / (2 * omega)
    let c2_2_0 = (imag(vm_c2_p2_0#branch / (v(xres.c2_out_p2_0) - v(xres.c2_sum_p2_0))) + imag(vm_c2_n2_0#branch / (v(xres.c2_out_n2_0) - v(xres.c2_sum_n2_0)))) / (2 * omega)
    let c2_2_1 = (imag(vm_c2_p2_1#branch / (v(xres.c2_out_p2_1) - v(xres.c2_sum_p2_1))) + imag(vm_c2_n2_1#branch / (v(xres.c2_out_n2_1) - v(xres.c2_sum_n2_1)))) / (2 * omega)
    let c2_3_0 = (imag(vm_c2_p3_0#branch / (v(xres.c2_out_p3_0) - v(xres.c2_sum_p3_0))) + imag(vm_c2_n3_0#branch / (v(xres.c2_out_n3_0) - v(xres.c2_sum_n3_0)))) / (2 * omega)
    let c2_3_1 = (imag(vm_c2_p3_1#branch / (v(xres.c2_out_p3_1) - v(xres.c2_sum_p3_1))) + imag(vm_c2_n3_1#branch / (v(xres.c2_out_n3_1) - v(xres.c2_sum_n3_1)))) / (2 * omega)
    set c2_read = "$&c2_1_0"
    print c2_1_0 c2_1_1 c2_2_0 c2_2_1 c2_3_0 c2_3_1
  end
  setplot const
  let code = code + 1
end

* summing-node load with path 1 and its bank 0 read out at code 16
* The meters are opened and every plate is held, so the current into the summing node per
* volt is C1 + C2 plus the load to ground; C1 and C2 are taken off again.
alter rm_c1_p1 = 1e12
alter rm_c1_n1 = 1e12
alter rm_c2_p1_0 = 1e12
alter rm_c2_n1_0 = 1e12
alter @vread1[dc] = vdd_volts
alter @vread1_0[dc] = vdd_volts
alter @vdrive[acmag] = 0
alter @vsump[acmag] = 0.5
alter @vsumn[acmag] = -0.5
ac lin 1 1e6 1e6
let c_sump = imag(vmsump#branch / v(sump)) / omega
let c_sumn = imag(vmsumn#branch / v(sumn)) / omega
let c_sum_resonator = (c_sump + c_sumn) / 2 - $c1_read - $c2_read
print c_sum_resonator
.endc
.end
