* lna_stage1: inductively degenerated cascode, deep class-AB input device
.subckt lna_stage1 rf_in g1 src d1 vb1 vcas vdd vss

* DC block and gate feed
xcin1 g1 rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin2 g1 rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 10 kohm keeps its noise current small beside the 50 ohm source
xrb1 vb1 g1 vss sky130_fd_pr__res_high_po w=1 l=30

* Input device, idles near threshold at 5 uA/um so gm/ID is about 16 /V
xm1 x1 g1 src vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42
* Cascode, same fingers as M1
xm2 d1 vcas x1 vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42

* Load damping across L1, about 125 ohm, enough to hold K with the bonds while
* stage 1 keeps the gain that holds M3's noise down
xrd1 vdd d1 vss sky130_fd_pr__res_high_po w=12 l=3.2
.ends lna_stage1
