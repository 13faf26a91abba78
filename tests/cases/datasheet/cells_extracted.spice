* The cells of bench ac
* lna_core, extracted by the project
* lna_core
.subckt lna_core rf_in rf_out src d1 d2 iref bias_en pre vdd vss
XM0 d1 g1 src vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=1
C0 g1 vss 12f
.ends
