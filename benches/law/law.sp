selkie-lna law: M1's bias-law cell alone, from an ideal 50 uA into a PMOS diode like xmp0
.include ../../spice/lna_law.spice

.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0
iref_bench vdd iref 50u
xlaw iref out vdd vss lna_law
vout vp out 0
xmp0 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.2

* Rd1's geometry, for the ideal law T/R
vrd rd 0 1
xrd1 rd 0 0 sky130_fd_pr__res_high_po w=12 l=3.2
btemp temp_c 0 v=temper

.control
set num_threads=1
save all @m.xlaw.xmw.msky130_fd_pr__nfet_01v8[id]
op
* Output current and Rd1 at tt, 27 C, from this bench
let iout_tt_ua = 98.93
let rd1_tt = 121.7
let iout_ua = i(vout)*1e6
let ratio = iout_ua/iout_tt_ua
let rd1 = -1/i(vrd)
let ideal_ratio = (v(temp_c) + 273.15)/300.15*rd1_tt/rd1
let vgs = v(iref)
let vsrc = v(xlaw.src)
let iwidlar_ua = @m.xlaw.xmw.msky130_fd_pr__nfet_01v8[id]*1e6
print iout_ua ratio ideal_ratio iwidlar_ua rd1 vgs vsrc
.endc
.end
