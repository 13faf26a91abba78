* lna_bias: mirrors from the reference current, M1 and M3 replicas
.subckt lna_bias iref vp vb1 vdr vcas vb2 vsw vdd vss

* Reference diode and M1's leg, which follows T/R
xlaw iref vp vdd vss lna_law

* M3's constant leg, six of the diode's 10/2 um units at gm/ID near 7
xmn2 vb2 iref vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* PMOS mirror, 40 um^2 units at 50 uA each
xmp0 ap0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.2
* 40.84 um fingers (10.21 um on the 5 nm grid), 2.1% above six, centre M1's error over the corners, since M1r moves only by whole fingers
xmp1 ap1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=490.08 l=1 nf=12 ad=71.05 as=82.89 pd=493.5 ps=575.7
* Cascodes with their gates on vp, so xmp1 sees xmp0's drain voltage whatever vdr does. Both
* upper devices sit 70 to 100 mV into triode, which costs nothing while their drains match.
* At 0.7 um their gates load vp half as much as at 1 um, because the law's 75 uA at ss_cold
* must slew vp from vdd within the precharge.
xmp0c vp vp ap0 vdd sky130_fd_pr__pfet_01v8 w=224 l=0.7 nf=8 ad=32.48 as=40.6 pd=225.6 ps=282
xmp1c vdr vp ap1 vdd sky130_fd_pr__pfet_01v8 w=1372.08 l=0.7 nf=48 ad=198.9 as=207.2 pd=1381.8 ps=1439.4

* M1 replica with its own cascode, so its Vds follows M1
* Drawn at 1:3.84 with M1's 5 um fingers. 5 um is the edge of a model bin, and a finger a
* rounding error narrower lands M1r in the next bin down and 3.5% weak, so never compute it.
xm2r vdr vcas xr vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xm1r xr vb1 sr vss sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=25 ad=18.85 as=18.85 pd=137.54 ps=137.54
* Four times the series resistance of Ls, so the DC drop matches. Metal, as Ls is, with no contact heads
rsr sr vss sky130_fd_pr__res_generic_m1 w=1 l=88.55

* Level shift from M2r's drain down to vb1, on its own 10 uA from vdd
* A low-threshold follower, because a standard one shifts 0.8 V and leaves xmp1c no headroom at ss_cold.
* 4 um fingers keep it off the bin edge at 5 um.
xmf vdd vdr vb1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xmn3 vb1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Without this bypass across the follower, vb1 overshoots by 45% on a step of the loop
xcbyp vdr vb1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* M3 replica, drawn at 1:7.5 so that M3 at its real Vsd draws about 8 times its current
xm3r vb2 vb2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Cascode bias, two diodes fed from the switched supply
xrcas vsw vcas vss sky130_fd_pr__res_high_po w=1 l=39
xmv1 vcas vcas xv vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xmv2 xv xv vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

* Bypass
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 vb2 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_bias
