selkie-lna balanced ac: gain, noise figure, S11 and balance at 1.95 and 2.14 GHz
.include ../../spice/lna_rf_bal.spice
.include ../common/mixer_load_bal.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n

* 50 ohm port, noiseless so F is referred to 290 K, and the off-chip gate coil
vemf emf 0 dc 0 ac 1
rsrc emf port 50 noisy=0
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out_p out_n ct iref bias_en pre vdd vss 0 lna_rf_bal
xmix out_p out_n ct vdd_mix vss mixer_load_bal

.control
set num_threads=1
* Three points, since ngspice's ac lin 2 gives one
ac lin 3 1.95e9 2.14e9
let ratio = v(out_p)/v(out_n)
let imbalance = db(ratio)
* Phase of out_p against out_n, unwrapped about 180 degrees
let phase = 180 + ph(-ratio)*180/pi
let imbalance_1g95_db = imbalance[0]
let imbalance_2g14_db = imbalance[2]
let phase_1g95_deg = phase[0]
let phase_2g14_deg = phase[2]
let diff = v(out_p) - v(out_n)
let gain_db = db(2*diff[2]/v(emf)[2])
let zin = 50*v(port)/(v(emf)-v(port))
let s11 = db((zin-50)/(zin+50))
let s11_db = s11[2]
let nf_habs = mag(diff[2]/v(emf)[2])
print gain_db s11_db nf_habs imbalance_1g95_db imbalance_2g14_db phase_1g95_deg phase_2g14_deg

* Differential output noise density against the noiseless port
noise v(out_p,out_n) vemf lin 1 2.14e9 2.14e9
setplot noise1
let nf_sout = onoise_spectrum*onoise_spectrum
print nf_sout

* Balance from 1.5 to 3 GHz for the datasheet
ac lin 31 1.5e9 3e9
let balance_db = db(v(out_p)/v(out_n))
let balance_deg = 180 + ph(-v(out_p)/v(out_n))*180/pi
set wr_singlescale
set wr_vecnames
wrdata balance.txt balance_db balance_deg
.endc
.end
