selkie-lna ac: gain, noise figure and S11 at 2.14 GHz
.include ../../spice/lna_rf.spice
.include ../common/mixer_load.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n

* 50 ohm port, noiseless so F is referred to 290 K, and the off-chip gate coil
vemf emf 0 dc 0 ac 1
rsrc emf port 50 noisy=0
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in rf_out iref bias_en pre vdd vss 0 lna_rf
xmix rf_out vdd_mix vss mixer_load

.control
set num_threads=1
ac lin 1 2.14e9 2.14e9
let gain_db = db(2*v(rf_out)/v(emf))
let zin = 50*v(port)/(v(emf)-v(port))
let s11_db = db((zin-50)/(zin+50))
let nf_habs = mag(v(rf_out)/v(emf))
print gain_db s11_db nf_habs

* Output noise density against the noiseless port
noise v(rf_out) vemf lin 1 2.14e9 2.14e9
setplot noise1
let nf_sout = onoise_spectrum*onoise_spectrum
print nf_sout
.endc
.end
