* mixer_load: single-balanced mixer transconductor as the LNA's load
.subckt mixer_load gate vdd_mix vss
* Transconductor, gate biased at 0.65 V through kit poly
xmt drain gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrbias bias gate vss sky130_fd_pr__res_high_po w=1 l=30
vbias bias vss 0.65
* Switching pair seen as 200 ohm to the mixer's own supply
xrsw vdd_mix drain vss sky130_fd_pr__res_high_po w=4 l=1.2
.ends mixer_load
