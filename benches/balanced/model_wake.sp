selkie-lna balanced model: gain against time after bias_en and pre edges, -40 dBm at 2.14 GHz
.include ../../spice/lna_rf_bal.spice
.include ../common/mixer_load_bal.spice
.include ../common/supplies.spice

.param vdd=1.8 lg=8.5n

* bias_en and pre rise together at 5 ns and pre falls (2 + 2) x 38.4615 ns
* later, the sequencer's shortest precharge at PRE_CYCLES of 2. rdy follows
* 76.9 ns after pre falls, and the record runs on 164 ns past it so that the
* last 200 ns, where the settled gain and its drift are read, follow the settling.
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
rben en_src bias_en 1k
vpre pre_src 0 pwl(0 0 5n 0 5.2n {vdd} 158.846n {vdd} 159.046n 0)
rpre pre_src pre 1k

vemf emf 0 sin(0 6.32456m 2.14e9)
rsrc emf port 50
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out_p out_n ct iref bias_en pre vdd vss 0 lna_rf_bal
xmix out_p out_n ct vdd_mix vss mixer_load_bal

.control
set num_threads=1
save v(emf) v(out_p) v(out_n) v(bias_en) v(pre)
tran 5p 400n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_wake.txt v(emf) v(out_p) v(out_n) v(bias_en) v(pre)
.endc
.end
