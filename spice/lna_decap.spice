* lna_decap: damped supply decoupling across vdd and vss
.subckt lna_decap vdd vss

* Undamped, twelve 30 x 30 um met3 MIM units (21.8 pF). It holds vdd against the
* sequencer's clock-edge current, which otherwise shows on the output.
xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Damped branch, stacked over the undamped one: twelve met4 MIM units (21.8 pF)
xcdamp1 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp2 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp3 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp4 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp5 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp6 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp7 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp8 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp9 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp10 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp11 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcdamp12 plate vdd sky130_fd_pr__cap_mim_m3_2 w=30 l=30

* Damping resistor near sqrt(1.3 nH / 21.8 pF) = 7.7 ohm, 8.0 ohm of body at 48.2 ohm/sq.
* Its 70 licons an end add about 2.2 ohm each (152 ohm a licon), which the model leaves
* out, so about 12.3 ohm in silicon.
xrdec plate vss sky130_fd_pr__res_generic_po w=24 l=4
.ends lna_decap
