selkie-lna balanced model: AM-AM and AM-PM from a slow amplitude ramp at 1.95 GHz
.include ../../spice/lna_rf_bal.spice
.include ../common/mixer_load_bal.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n

* 60 ns at -40 dBm available, then up 36 dB in 400 ns at a constant rate in dB,
* held for the last fit window
bemf emf 0 v = 6.32456m*pow(10, min(max(time-60n, 0), 400n)*(36/400n)/20)*sin(2*3.14159265358979*1.95e9*time)
rsrc emf port 50
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out_p out_n ct iref bias_en pre vdd vss 0 lna_rf_bal
xmix out_p out_n ct vdd_mix vss mixer_load_bal

.control
set num_threads=1
save v(emf) v(out_p) v(out_n) l.xdut.xls.lcoil#branch
tran 2p 466n 0 5p
let i_m1 = i(l.xdut.xls.lcoil)
set wr_singlescale
set wr_vecnames
wrdata model_ramp.txt v(emf) v(out_p) v(out_n) i_m1
.endc
.end
