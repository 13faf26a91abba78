* schematic of the merge test cell
.subckt pair in out vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
xr1 vdd out vss sky130_fd_pr__res_high_po w=1 l=10
.ends pair
