selkie-lna balanced stability: Rollett K and B1 from 0.1 to 10 GHz at the differential port, mixer removed
.include ../../spice/lna_rf_bal.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n

* Port 1 behind the off-chip gate coil
vport1 port 0 dc 0 ac 1 portnum 1 z0 50
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out_p out_n ct iref bias_en pre vdd vss 0 lna_rf_bal

* With the mixer removed nothing feeds the centre tap, so 10 kohm to vss, as the
* mixer's bias feed, gives the secondary its DC path
rct ct vss 10k

* Port 2 across the two gate nodes through an ideal 1:1 transformer, the measuring
* instrument and no part of the IP. Its return is the on-chip vss, where the mixer's is.
etrans sense vss out_p out_n 1
vsense sense port2 0
ftrans out_p out_n vsense 1
vport2 port2 vss dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp dec 50 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let b1 = 1 + mag(s_1_1)^2 - mag(s_2_2)^2 - mag(delta)^2
set wr_singlescale
set wr_vecnames
wrdata stability.txt k b1
let k_min = vecmin(k)
let b1_min = vecmin(b1)
print k_min b1_min
.endc
.end
