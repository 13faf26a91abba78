Noise figure of a matched 6 dB resistive pad

* Source and load are noiseless, so only the pad's own resistors make noise.
Vsrc emf 0 dc 0 ac 1
Rsrc emf in 50 noisy=0
Rload out 0 50 noisy=0

* Pi pad for 50 ohm, K = 10^(6/20)
Rshunt1 in 0 150.47602375
Rseries in out 37.35187703
Rshunt2 out 0 150.47602375

.noise v(out) Vsrc lin 1 2.14e9 2.14e9

.control
set num_threads=1
run
setplot noise1
let nf_sout = onoise_spectrum^2
print nf_sout
ac lin 1 2.14e9 2.14e9
let nf_habs = mag(v(out))
print nf_habs
.endc

.end
