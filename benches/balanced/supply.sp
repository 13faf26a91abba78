selkie-lna balanced supply: enabled current and standby current of the whole IP, clock running
.include ../../spice/selkie_lna_bal.spice
.include ../common/mixer_load_bal.spice
.include ../common/supplies.spice

.param vdd=1.8 lg=8.5n

* 26 MHz modem clock with 1 ns edges, running throughout
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 18.23n 38.4615n)
rclk clk_src clk 100
* Reset released at 10 ns, en high from 40 ns to 1 us, then standby with the clock running
vrst rst_src 0 pwl(0 0 10n 0 11n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 39.4615n 0 40.4615n {vdd} 1u {vdd} 1.001u 0)
rben en_src en 1k

* Quiet 50 ohm port
rsrc port_emf port 50
vemf port_emf 0 0
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out_p out_n ct iref clk en rst_n rdy vdd vss 0 selkie_lna_bal
xmix out_p out_n ct vdd_mix vss mixer_load_bal
crdy rdy 0 20f

.control
set num_threads=1
save vdd#branch l.xdut.xrf.xls.lcoil#branch l.xdut.xrf.xbalun.lpri#branch viref#branch
tran 1n 2u
meas tran idd_a avg i(vdd) from=0.7u to=1u
meas tran idd_pd_a avg i(vdd) from=1.7u to=2u
meas tran im1_a avg i(l.xdut.xrf.xls.lcoil) from=0.7u to=1u
meas tran im3_a avg i(l.xdut.xrf.xbalun.lpri) from=0.7u to=1u
meas tran iref_a avg i(viref) from=0.7u to=1u
meas tran iref_pd_a avg i(viref) from=1.7u to=2u
let idd_ma = -idd_a*1e3
let idd_pd_ua = -idd_pd_a*1e6
let im1_ma = im1_a*1e3
let im3_ma = im3_a*1e3
let iref_ua = iref_a*1e6
let iref_pd_ua = iref_pd_a*1e6
* Standby as the system sees it: the IP's vdd and the reference pin together
let standby_ua = idd_pd_ua + iref_pd_ua
print idd_ma idd_pd_ua iref_pd_ua standby_ua im1_ma im3_ma iref_ua
.endc
.end
