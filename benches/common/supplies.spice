* Bench supplies through their bond wires, and the reference current with its source's shunt
* The IP's vdd and vss pins are the on-chip nodes vdd and vss. Bonds of 1 nH and 0.3 nH
* (lossless, the worst case for ringing) join them to the board, where ground is node 0.
vdd vdd_board 0 {vdd}
lbond_vdd vdd_board vdd 1n
* vss_bond_nh is swept by make ground-bond to find the ground inductance allowed
.param vss_bond_nh=0.3
lbond_vss vss 0 {vss_bond_nh*1e-9}
vmix vdd_mix 0 {vdd}
ibench 0 iref_src 50u
rshunt iref_src 0 1meg
cshunt iref_src 0 1p
viref iref_src iref 0
