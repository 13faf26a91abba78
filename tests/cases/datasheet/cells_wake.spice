* The cells of bench wake
* lna_core, extracted by the project
* lna_core
.subckt lna_core rf_in rf_out src d1 d2 iref bias_en pre vdd vss
XM0 d1 g1 src vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=1
.ends lna_core
* sky130_fd_sc_hd__clkinv_1
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
* sky130_fd_sc_hd__dfrtp_1
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
