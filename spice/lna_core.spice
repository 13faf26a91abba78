* lna_core: both stages, bias, enable and supply decoupling, the drawn core
.include lna_stage1.spice
.include lna_stage2.spice
.include lna_law.spice
.include lna_bias.spice
.include lna_enable.spice
.include lna_decap.spice

.subckt lna_core rf_in rf_out src d1 d2 iref bias_en pre vdd vss
xstage1 rf_in g1 src d1 vb1 vcas vdd vss lna_stage1
xstage2 d1 g2 d2 rf_out vb2 vdd vss lna_stage2
xbias iref_int vp vb1 vdr vcas vb2 vsw vdd vss lna_bias
xenable bias_en pre iref iref_int vp vb1 vdr g1 vb2 g2 vsw vdd vss lna_enable
xdecap vdd vss lna_decap
.ends lna_core
