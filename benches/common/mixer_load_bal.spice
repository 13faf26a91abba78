* mixer_load_bal: double-balanced mixer transconductor pair, biased through the balun's centre tap
.subckt mixer_load_bal gate_p gate_n ct vdd_mix vss
* Transconductors, 200 uA each from the bias mirror at any corner
xmtp drain_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmtn drain_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Bias mirror at 1:8, fed with the mixer's own 25 uA
ibias vdd_mix bias 25u
xmb bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Gate bias fed through the balun's centre tap
xrbias bias ct vss sky130_fd_pr__res_high_po w=1 l=30

* Switching quad seen as 200 ohm a side to the mixer's own supply
xrswp vdd_mix drain_p vss sky130_fd_pr__res_high_po w=4 l=1.2
xrswn vdd_mix drain_n vss sky130_fd_pr__res_high_po w=4 l=1.2
.ends mixer_load_bal
