selkie-lna wake: whole circuit woken by its sequencer, -40 dBm at 2.14 GHz
.include ../../spice/selkie_lna.spice
.include ../common/mixer_load.spice
.include ../common/supplies.spice

.param vdd=1.8 lg=8.5n

* Phase of en against clk: the edge starts en_delay_ns after the clock edge at 38.46 ns.
* 1 ns is the slowest phase, since the sequencer first sees en one period later.
* 36.46 ns puts en 2 ns ahead of the next edge, the fastest phase and the shortest precharge.
.param en_delay_ns=1

* 26 MHz modem clock with 1 ns edges, rising edges at multiples of its period, running
* through standby as a modem's reference does
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 18.23n 38.4615n)
rclk clk_src clk 100
* Reset released at 10 ns, then standby until en rises
vrst rst_src 0 pwl(0 0 10n 0 11n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 {38.4615e-9 + en_delay_ns*1e-9} 0 {39.4615e-9 + en_delay_ns*1e-9} {vdd})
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
* The record ends at 500 ns. At the slowest phase the gain settles about
* 195 ns after en and rdy rises 268 ns after en, so both 100 ns gain windows at the
* end start after the gain has settled, at either phase.
tran 5p 500n 0 15p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(emf) v(out) v(en) v(rdy) v(xdut.pre)
.endc
.end
