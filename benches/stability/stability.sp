selkie-lna stability: Rollett K and B1 from 0.1 to 10 GHz, mixer removed
.include ../../spice/lna_rf.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n

* Port 1 behind the off-chip gate coil, port 2 straight at the output, returned to the
* on-chip vss as the mixer on the same die is
vport1 port 0 dc 0 ac 1 portnum 1 z0 50
xlg port rf_in lna_coil l={lg} q=50
vport2 out vss dc 0 ac 1 portnum 2 z0 50

xdut rf_in out iref bias_en pre vdd vss 0 lna_rf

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
