* lna_logic_supply: the sequencer's own supply node, filtered from vdd
.subckt lna_logic_supply vdd vss vdd_logic

* The sequencer's clock edges draw current spikes, which through the shared vdd moved
* the gain by up to 0.59 dB for one RF period at ff_cold. The spikes now come from the
* local capacitors, and the resistor keeps them off vdd. The sequencer's mean current
* is tens of uA, so the resistor drops well under a millivolt.

* About 19 ohm of body, and the time constant with the capacitors near 0.2 ns
xrlogic vdd vdd_logic sky130_fd_pr__res_generic_po w=10 l=4

* 10.4 pF, large against the charge of one clock edge
xclogic1 vdd_logic vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xclogic2 vdd_logic vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends lna_logic_supply
