RC sampling case for the noise estimate test: 1 kohm into 1 pF at 27 C
* Generates the ota_noise_vrms line of rc_1k_1p.txt: ngspice -b rc_1k_1p.sp
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.temp 27
.control
set num_threads=1
noise v(out) vin dec 20 1k 1T
setplot noise2
print onoise_total
.endc
.end
