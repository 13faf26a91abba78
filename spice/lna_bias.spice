* lna_bias: mirrors from the reference current, M1 and M3 replicas
.subckt lna_bias iref vp vb1 vcas vb2 vsw vdd vss

* Reference diode and M1's leg, which follows T/R
xlaw iref vp vdd vss lna_law

* M3's constant leg, six of the diode's 10/2 um units at gm/ID near 7
xmn2 vb2 iref vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* PMOS mirror, 40 um^2 units at 50 uA each
* The diode's Vsg is close to the output's Vsd, so without a cascode this mirror errs by 0.3% at typical
xmp0 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.2
xmp1 vb1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1 nf=12 ad=69.6 as=81.2 pd=483.5 ps=564.1

* M1 replica with its own cascode, so its Vds follows M1
* Drawn at 1:3.84, because DIBL at M1's higher cascode Vds lifts its current 4% above the geometric ratio
xm2r vb1 vcas xr vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xm1r xr vb1 sr vss sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=25 ad=18.85 as=18.85 pd=137.54 ps=137.54
* Four times the series resistance of Ls, so the DC drop matches. Metal, as Ls is, with no contact heads
rsr sr vss sky130_fd_pr__res_generic_m1 w=1 l=88.55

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
