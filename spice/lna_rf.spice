* lna_rf: the core with its on-chip coils and M1's gate resistance
.include lna_core.spice
.include lna_coil.spice

.subckt lna_rf rf_in rf_out iref bias_en pre vdd vss ls_ground ls_rscale=1

* M1's gate resistance, which the kit's models and the extraction leave out. It sits
* ahead of Cin, which is in series with it, so LVS of the core is untouched.
* 96 gates of 5 x 0.15 um, joined at both ends by poly bars with two licons a gate:
* W/12L = 2.78 squares a finger plus a 0.11 um stem of 0.73 squares at each end (half of
* it, ends in parallel), 3.14 squares, 0.0328 for all 96 (w/l 30.53, and the kit narrows w
* by 0.056 um). Heads: 152 ohm a licon, two a gate end, ends in parallel, 38 ohm a finger
* and 0.40 ohm for 96. 1.98 ohm at 48.2 ohm/sq; kit poly, so it follows the sheet corner
* and makes its noise.
xrg1 rf_in gate sky130_fd_pr__res_generic_po w=30.59 l=1 r=0.40

xcore gate rf_out src d1 d2 iref bias_en pre vdd vss lna_core

* Ls sets the real part of the input near 50 ohm. It returns through its own
* ground bond, which is part of its 0.85 nH. Below 1.1 nH the input's real part
* falls to about 40 ohm, which buys 0.2 dB of noise figure at 70 C.
xls src ls_ground lna_coil l=0.85n q=4 rscale={ls_rscale}
* L1 tunes d1 at 2.14 GHz against stage 2's input
xl1 vdd d1 lna_coil l=8n q=4
* L2 sets stage 2's gain and the output swing
xl2 d2 vss lna_coil l=8.5n q=4
.ends lna_rf
