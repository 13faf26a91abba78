selkie-lna balanced compress: input P1dB at 1.95 GHz from six 40 ns power steps
.include ../../spice/lna_rf_bal.spice
.include ../common/mixer_load_bal.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n

* EMF peaks for -40, -20, -16, -12, -8 and -4 dBm available, 0.5 ns ramps between steps
* The limits' own levels are steps, so the pass or fail reading at -20 and -16 dBm is exact
venvelope envelope 0 pwl(0 6.32456m 40n 6.32456m 40.5n 63.2456m 80n 63.2456m 80.5n 100.237m
+ 120n 100.237m 120.5n 158.866m 160n 158.866m 160.5n 251.785m 200n 251.785m 200.5n 399.052m 240n 399.052m)
bemf emf 0 v = v(envelope)*sin(2*3.14159265358979*1.95e9*time)
rsrc emf port 50
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out_p out_n ct iref bias_en pre vdd vss 0 lna_rf_bal
xmix out_p out_n ct vdd_mix vss mixer_load_bal

.control
set num_threads=1
save v(emf) v(out_p) v(out_n) l.xdut.xls.lcoil#branch vdd#branch
tran 2p 240n 0 5p
let i_m1 = i(l.xdut.xls.lcoil)
set wr_singlescale
set wr_vecnames
wrdata compress.txt v(emf) v(out_p) v(out_n) i_m1 vdd#branch
.endc
.end
