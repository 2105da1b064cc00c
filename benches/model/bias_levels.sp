model parameters: output common mode and kick taps of the bias block
.include ip/curlew_if.sp

vsup vdd 0 {vdd}
ibias vdd ibias dc 10u
ribias vdd ibias 100meg
xbias vdd 0 ibias vsum vocm vkp vkn vtail vcascp vcascn vload bias

.control
set num_threads=1
op
let vocm_v = v(vocm)
let kick_v = v(vkp) - v(vkn)
let vsum_v = v(vsum)
print vocm_v kick_v vsum_v
.endc
.end
