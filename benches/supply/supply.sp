selkie-lna supply: enabled and power-down current of the IP's own supply
.include ../../spice/lna_rf.spice
.include ../common/mixer_load.spice
.include ../common/supplies.spice

.param vdd=1.8 lg=8.5n

* Enable high, then power-down at 1 us with a 1 ns edge
ven en_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rben en_src bias_en 1k
vpre pre_src 0 0
rpre pre_src pre 1k

* Quiet 50 ohm port
rsrc port_emf port 50
vemf port_emf 0 0
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out iref bias_en pre vdd vss 0 lna_rf
xmix out vdd_mix vss mixer_load

.control
set num_threads=1
save vdd#branch l.xdut.xls.lcoil#branch l.xdut.xl2.lcoil#branch viref#branch
tran 1n 2u
meas tran idd_a avg i(vdd) from=0.7u to=1u
meas tran idd_pd_a avg i(vdd) from=1.7u to=2u
meas tran im1_a avg i(l.xdut.xls.lcoil) from=0.7u to=1u
meas tran im3_a avg i(l.xdut.xl2.lcoil) from=0.7u to=1u
meas tran iref_a avg i(viref) from=0.7u to=1u
meas tran iref_pd_a avg i(viref) from=1.7u to=2u
let idd_ma = -idd_a*1e3
let idd_pd_ua = -idd_pd_a*1e6
let im1_ma = im1_a*1e3
let im3_ma = im3_a*1e3
let iref_ua = iref_a*1e6
let iref_pd_ua = iref_pd_a*1e6
print idd_ma idd_pd_ua iref_pd_ua im1_ma im3_ma iref_ua
.endc
.end
