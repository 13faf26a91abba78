* mixer_load: single-balanced mixer transconductor as the LNA's load
.subckt mixer_load gate vdd_mix vss
* Transconductor, 200 uA from its bias mirror at any corner
xmt drain gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Bias mirror at 1:8, fed with the mixer's own 25 uA, gate fed through kit poly
ibias vdd_mix bias 25u
xmb bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrbias bias gate vss sky130_fd_pr__res_high_po w=1 l=30
* Switching pair seen as 200 ohm to the mixer's own supply
xrsw vdd_mix drain vss sky130_fd_pr__res_high_po w=4 l=1.2
.ends mixer_load
