* lna_decap: damped supply decoupling across vdd and vss
.subckt lna_decap vdd vss

* Damping resistor near sqrt(1.3 nH / 21.8 pF) = 7.7 ohm, 8.0 ohm of body at 48.2 ohm/sq.
* Its 70 licons an end add about 2.2 ohm each (152 ohm a licon), which the model leaves
* out, so about 12.3 ohm in silicon. K stays above 16 from 4 to 16 ohm.
xrdec vdd plate sky130_fd_pr__res_generic_po w=24 l=4

* Twelve 30 x 30 um MIM units, 21.8 pF, resonating with the 1.3 nH bond loop near 0.9 GHz
xcdec1 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec2 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec3 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec4 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec5 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec6 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec7 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec8 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec9 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec10 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec11 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec12 plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_decap
