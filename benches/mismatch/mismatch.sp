selkie-lna mismatch: input-device bias current against 48 times the reference
.include ../../spice/lna_rf.spice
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

.control
set num_threads=1
save l.xdut.xls.lcoil#branch viref#branch
tran 1n 400n
meas tran im1_a avg i(l.xdut.xls.lcoil) from=300n to=400n
meas tran iref_a avg i(viref) from=300n to=400n
let ibias_error_pct = 100*(im1_a/(48*iref_a) - 1)
let im1_ma = im1_a*1e3
print ibias_error_pct im1_ma
.endc
.end
