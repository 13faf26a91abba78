* selkie_lna_bal: the balanced RF core with its wake-up sequencer at gate level
.include lna_rf_bal.spice
.include lna_logic_supply.spice
.include ../build/wake/lna_wake.spice

.subckt selkie_lna_bal rf_in out_p out_n ct iref clk en rst_n rdy vdd vss ls_ground
xwake clk rst_n en bias_en pre rdy vdd_logic vss lna_wake
xlogic_supply vdd vss vdd_logic lna_logic_supply
xrf rf_in out_p out_n ct iref bias_en pre vdd vss ls_ground lna_rf_bal
.ends selkie_lna_bal
