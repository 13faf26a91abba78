selkie-lna blocker: 2.14 GHz gain of a -50 dBm tone under a 1.95 GHz blocker
.include ../../spice/lna_rf.spice
.include ../common/mixer_load.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n blocker_dbm=-27

* Two EMFs in series behind the 50 ohm port. The blocker is held 300 ns, about
* seven gate-feed time constants, before a 100 ns fit window that holds whole
* periods of both tones.
vwanted emf mid sin(0 2m 2.14e9)
vblocker mid 0 sin(0 {sqrt(0.4*pow(10, blocker_dbm/10))} 1.95e9)
rsrc emf port 50
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out iref bias_en pre vdd vss 0 lna_rf
xmix out vdd_mix vss mixer_load

.control
set num_threads=1
save v(emf) v(mid) v(out)
tran 2p 400n 0 5p
set wr_singlescale
set wr_vecnames
wrdata blocker.txt v(emf) v(mid) v(out)
.endc
.end
