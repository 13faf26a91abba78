selkie-lna noise shares: what Rd1, L1's loss and M3 add to the noise factor, schematic only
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

* Output noise with every generator listed
noise v(rf_out) vemf lin 1 2.14e9 2.14e9 1
setplot noise1
let nf_sout = onoise_spectrum*onoise_spectrum
print nf_sout

* Noise factor added by the stage-1 load, L1's loss and stage 2, against 290 K in 50 ohm
* These names exist in the schematic only, because extraction renames the core's devices
let reference = 4*1.380649e-23*290*50*ac1.nf_habs^2
let f_rd1 = (onoise_r.xdut.xcore.xstage1.xrd1.rbody^2 + onoise_r.xdut.xcore.xstage1.xrd1.rhead^2)/reference
let f_l1 = onoise_r.xdut.xl1.rcoil^2/reference
let f_m3 = onoise.m.xdut.xcore.xstage2.xm3.msky130_fd_pr__pfet_01v8^2/reference
print f_rd1 f_l1 f_m3
.endc
.end
