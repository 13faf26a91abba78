selkie-lna replica: input-device bias current against 24 times the law generator's output
.include ../../spice/lna_rf.spice
.include ../common/mixer_load.spice
.include ../common/supplies.spice
.include ../common/enabled.spice

.param vdd=1.8 lg=8.5n

* law scales the reference, and the law generator's output with it (1 is 100 uA at tt)
.param law=1
iref_law ref_diode 0 {50u*(law - 1)}

* Quiet 50 ohm port
rsrc port_emf port 50
vemf port_emf 0 0
xlg port rf_in lna_coil l={lg} q=50

xdut rf_in out iref bias_en pre vdd vss 0 lna_rf
xmix out vdd_mix vss mixer_load

* Loop step: 1% more current into the replica's drain node at 100 ns
istep 0 xdut.xcore.vdr pulse(0 6u 100n 0.1n 0.1n 1u 2u)

.control
set num_threads=1
save all
+ @m.xdut.xcore.xbias.xlaw.xmw.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xbias.xlaw.xmpc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmp0.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xbias.xmp1c.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[id]
op

* The law generator's output: its Widlar leg less the constant it takes back
let law_a = @m.xdut.xcore.xbias.xlaw.xmw.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xbias.xlaw.xmpc.msky130_fd_pr__pfet_01v8[id]
let diode_a = -@m.xdut.xcore.xbias.xmp0.msky130_fd_pr__pfet_01v8[id]
let mirror_a = -@m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let m1r_a = @m.xdut.xcore.xbias.xm1r.msky130_fd_pr__nfet_01v8[id]
let im1_a = i(l.xdut.xls.lcoil)

* Whole chain against 6 times 4, then the PMOS mirror against its drawn 490.08:80 and the replica against 4
let law_error_pct = 100*(im1_a/(24*law_a) - 1)
let pmos_error_pct = 100*(mirror_a/(6.126*diode_a) - 1)
let replica_error_pct = 100*(im1_a/(4*m1r_a) - 1)
let law_ua = law_a*1e6
let im1_ma = im1_a*1e3

* Output compliance, and how far the upper mirror device sits from saturation
let vdr = v(xdut.xcore.vdr)
let shift_v = vdr - v(xdut.xcore.vb1)
let cascode_margin_v = v(xdut.xcore.xbias.ap1) - vdr - @m.xdut.xcore.xbias.xmp1c.msky130_fd_pr__pfet_01v8[vdsat]
let mirror_margin_v = vdd - v(xdut.xcore.xbias.ap1) - @m.xdut.xcore.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let ap_offset_mv = 1e3*(v(xdut.xcore.xbias.ap1) - v(xdut.xcore.xbias.ap0))
let x1_over_xr_mv = 1e3*(v(xdut.xcore.xstage1.x1) - v(xdut.xcore.xbias.xr))
let d1_over_vdr_v = v(xdut.d1) - vdr
print law_error_pct pmos_error_pct replica_error_pct law_ua im1_ma
print shift_v cascode_margin_v mirror_margin_v ap_offset_mv x1_over_xr_mv d1_over_vdr_v

* vb1's overshoot on the loop step, against its own settled move
tran 0.1n 300n
meas tran vb1_before avg v(xdut.xcore.vb1) from=80n to=99n
meas tran vb1_after avg v(xdut.xcore.vb1) from=250n to=300n
meas tran vb1_peak max v(xdut.xcore.vb1) from=100n to=200n
let overshoot_pct = 100*(vb1_peak - vb1_after)/(vb1_after - vb1_before)
print overshoot_pct
.endc
.end
