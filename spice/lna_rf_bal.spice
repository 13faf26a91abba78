* lna_rf_bal: the core with its input coils and the output balun in place of L2
.include lna_core.spice
.include lna_coil.spice
.include lna_balun.spice

.subckt lna_rf_bal rf_in out_p out_n ct iref bias_en pre vdd vss ls_ground ls_rscale=1

* M1's gate resistance, 1.98 ohm, derived beside xrg1 in the lna_rf cell
xrg1 rf_in gate sky130_fd_pr__res_generic_po w=30.59 l=1 r=0.40

* rf_out is left open, so Cout hangs on d2 and loads it
xcore gate rf_out src d1 d2 iref bias_en pre vdd vss lna_core
* With no DC path rf_out makes the operating point singular. 30 kohm of kit poly to vss
* holds it, and beside the d2 tank's 380 ohm it costs nothing.
xrout rf_out vss vss sky130_fd_pr__res_high_po w=1 l=30

* Input coils as in lna_rf
xls src ls_ground lna_coil l=0.85n q=4 rscale={ls_rscale}
xl1 vdd d1 lna_coil l=8n q=4

* Balun as stage 2's load, its cold end and substrate on vss. 7 nH on the primary,
* below L2's 8.5 nH, holds d2's swing so that stage 2 does not compress first: input
* P1dB at ff_cold is -14.8 dBm against -16.1 dBm with 8.5 nH, for 0.3 dB of gain.
* 13 nH end to end steps the gates' swing up by k sqrt(ls/lp) = 0.95 against the
* balun's loss, and the secondary resonates with the two gates near 6.5 GHz.
xbalun d2 vss out_p out_n ct vss lna_balun lp=7n ls=13n k=0.7 q=4

* Centre-tap bypass. The interwinding capacitance feeds out_p from d2, and held at a
* hard AC ground the secondary puts out_p 1.8 dB below out_n. A finite common-mode
* impedance returns that feed: 25 x 25 um (1.25 pF) balances the gates within 0.5 dB
* at every corner, where 20 and 30 um put them 0.6 dB apart either way at tt.
xcct ct vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends lna_rf_bal
