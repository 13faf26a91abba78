selkie-lna balanced model: complex gain at both carriers, noise, and the 0.5 to 4 GHz sweep
.include ../../spice/lna_rf_bal.spice
.include ../common/mixer_load_bal.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n

* Noiseless 50 ohm port and the off-chip gate coil, as in the ac bench
vemf emf 0 dc 0 ac 1
rsrc emf port 50 noisy=0
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out_p out_n ct iref bias_en pre vdd vss 0 lna_rf_bal
xmix out_p out_n ct vdd_mix vss mixer_load_bal

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Output noise against the noiseless port, first so that its plot is noise1
noise v(out_p,out_n) vemf lin 176 0.5e9 4e9
setplot noise1
let sout = onoise_spectrum*onoise_spectrum
wrdata model_sweep_noise.txt sout

* Both carriers, 10 MHz apart from 1.95 to 2.14 GHz
ac lin 20 1.95e9 2.14e9
let h_re = real((v(out_p)-v(out_n))/v(emf))
let h_im = imag((v(out_p)-v(out_n))/v(emf))
wrdata model_ac.txt h_re h_im

* Sweep for the datasheet, 20 MHz apart so that 2.14 GHz is a point
ac lin 176 0.5e9 4e9
let h_mag = mag((v(out_p)-v(out_n))/v(emf))
let zin = 50*v(port)/(v(emf)-v(port))
let s11_db = db((zin-50)/(zin+50))
wrdata model_sweep_ac.txt h_mag s11_db
.endc
.end
