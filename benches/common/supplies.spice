* Bench supplies through their bond wires, and the system's reference current
* The IP's vdd and vss pins are the on-chip nodes vdd and vss. Bonds of 1 nH and 0.3 nH
* (lossless, the worst case for ringing) join them to the board, where ground is node 0.
vdd vdd_board 0 {vdd}
lbond_vdd vdd_board vdd 1n
* vss_bond_nh is swept by make ground-bond to find the ground inductance allowed
.param vss_bond_nh=0.3
lbond_vss vss 0 {vss_bond_nh*1e-9}
vmix vdd_mix 0 {vdd}

* Reference: the output of the system's PMOS mirror, on its own supply so that only
* the IP's vdd is measured. Its compliance ends at vdd, so when the IP opens the iref
* path in power-down the output device falls into triode and its current stops.
* L = 2 um keeps the output's current within about a percent over the pin's range.
vref_supply vdd_ref 0 {vdd}
iref_bench ref_diode 0 50u
xmref_diode ref_diode ref_diode vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmref_out iref_src ref_diode vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* Pad and trace
cref_pin iref_src 0 1p
viref iref_src iref 0
