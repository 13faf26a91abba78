selkie-lna mismatch: input-device bias current against 48 times the reference, and against the law generator
.include ../../spice/lna_rf.spice
.include ../../spice/lna_law.spice
.include ../common/mixer_load.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n ls_rscale=1

* Quiet 50 ohm port
rsrc port_emf port 50
vemf port_emf 0 0
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out iref bias_en pre vdd vss 0 lna_rf ls_rscale={ls_rscale}
xmix out vdd_mix vss mixer_load

* The law generator's own output, from a copy of its cell and of the PMOS diode stack that it
* feeds, on the core's vdd and exactly the core's reference current. The core's cell has no
* branch to probe on the extracted netlist, and without mismatch the copy carries its current.
* Under mismatch the copy draws its own, so law_error_pct means nothing in a sample run.
* The two PMOS devices must stay the same as xmp0c and xmp0 in lna_bias, which a test checks.
fref_copy vss iref_copy viref 1
xlaw_copy iref_copy law_out vdd vss lna_law
vlaw vp_copy law_out 0
xmp0c_copy vp_copy vp_copy ap0_copy vdd sky130_fd_pr__pfet_01v8 w=224 l=0.7 nf=8 ad=32.48 as=40.6 pd=225.6 ps=282
xmp0_copy ap0_copy vp_copy vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.2

.control
set num_threads=1
save l.xdut.xls.lcoil#branch viref#branch vlaw#branch
tran 1n 400n
meas tran im1_a avg i(l.xdut.xls.lcoil) from=300n to=400n
meas tran iref_a avg i(viref) from=300n to=400n
meas tran law_a avg i(vlaw) from=300n to=400n
let ibias_error_pct = 100*(im1_a/(48*iref_a) - 1)

* Designed ratio of M1 to the law generator: six in the PMOS mirror, four in the replica
let law_error_pct = 100*(im1_a/(24*law_a) - 1)
let im1_ma = im1_a*1e3
let law_ua = law_a*1e6
print ibias_error_pct law_error_pct im1_ma law_ua
.endc
.end
