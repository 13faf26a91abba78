* lna_stage2: PMOS common-source gain stage
.subckt lna_stage2 d1 g2 d2 rf_out vb2 vdd vss

* Interstage coupling and gate feed
xcc g2 d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrb2 vb2 g2 vss sky130_fd_pr__res_high_po w=1 l=30

* Gain device, 2.4 mA, L = 0.25 um keeps its current close to the replica's at any vdd
xm3 d2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.25 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3

* Output coupling to the mixer gate
xcout rf_out d2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_stage2
