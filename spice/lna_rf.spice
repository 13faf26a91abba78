* lna_rf: the core with its on-chip coils and M1's gate resistance
.include lna_core.spice
.include lna_coil.spice

.subckt lna_rf rf_in rf_out iref bias_en pre vdd vss ls_ground ls_rscale=1

* M1's gate resistance, which the kit's models and the extraction leave out. It sits
* ahead of Cin, which is in series with it, so LVS of the core is untouched.
* 96 gates of 5 x 0.15 um, one licon at one end each: W/3L = 11.1 squares a finger,
* 0.116 squares for all 96 (w/l 8.64), and 152 ohm a licon, 1.58 ohm for 96.
* 7.2 ohm at 48.2 ohm/sq; kit poly, so it follows the sheet corner and makes its noise.
xrg1 rf_in gate sky130_fd_pr__res_generic_po w=8.64 l=1 r=1.58

xcore gate rf_out src d1 d2 iref bias_en pre vdd vss lna_core

* Ls sets the real part of the input near 50 ohm. It returns through its own
* ground bond, which is part of its 1.1 nH.
xls src ls_ground lna_coil l=1.1n q=4 rscale={ls_rscale}
* L1 tunes d1 at 2.14 GHz against stage 2's input
xl1 vdd d1 lna_coil l=8n q=4
* L2 sets stage 2's gain and the output swing
xl2 d2 vss lna_coil l=8.5n q=4
.ends lna_rf
