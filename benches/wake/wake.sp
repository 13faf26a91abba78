selkie-lna wake: whole circuit woken by its sequencer, -40 dBm at 2.14 GHz
.include ../../spice/selkie_lna.spice
.include ../common/mixer_load.spice
.include ../common/supplies.spice

.param vdd=1.8 lg=8.5n

* 26 MHz modem clock with 1 ns edges, rising edges at multiples of its period
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 18.23n 38.4615n)
rclk clk_src clk 100
* Reset released at 10 ns, en 1 ns after the clock edge at 38.46 ns, the slowest phase
vrst rst_src 0 pwl(0 0 10n 0 11n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 39.4615n 0 40.4615n {vdd})
rben en_src en 1k

* -40 dBm available from the 50 ohm port
vemf emf 0 sin(0 6.32456m 2.14e9)
rsrc emf port 50
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out iref clk en rst_n rdy vdd vss 0 selkie_lna
xmix out vdd_mix vss mixer_load
crdy rdy 0 20f

* KLU solves the sequencer's large sparse matrix about 10% faster, with the same figures
.option klu

.control
set num_threads=1
save v(emf) v(out) v(en) v(rdy) v(xdut.pre)
* The record ends 800 ns after en. rdy rises 730 ns after en, and both 200 ns gain
* windows at the end start after the gain settles, 346 ns after en.
tran 5p 840n 0 15p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(emf) v(out) v(en) v(rdy) v(xdut.pre)
.endc
.end
