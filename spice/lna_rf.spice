* lna_rf: the core with its on-chip coils
.include lna_core.spice
.include lna_coil.spice

.subckt lna_rf rf_in rf_out iref bias_en pre vdd vss
xcore rf_in rf_out src d1 d2 iref bias_en pre vdd vss lna_core
* Ls sets the real part of the input near 50 ohm
xls src vss lna_coil l=1.1n q=4
* L1 tunes d1 at 2.14 GHz against stage 2's input
xl1 vdd d1 lna_coil l=8n q=4
* L2 sets stage 2's gain and the output swing
xl2 d2 vss lna_coil l=8.5n q=4
.ends lna_rf
