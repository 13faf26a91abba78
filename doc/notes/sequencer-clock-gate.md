# Sequencer clock gate

The modem's 26 MHz reference keeps running through duty-cycled reception, so the sequencer's clock toggled in standby. With `en` low every flop of `lna_wake` is held in its asynchronous clear and its outputs stay put, but the clock still swings the clock inverters inside each `dfrtp_1`. The gate netlist of the previous RTL (nine flops at PRE_CYCLES 6 and READY_CYCLES 16) drew 3.54 uA from vdd this way at ff, 1.9 V and 70 C, against 0.0015 uA with the clock stopped. The IP's whole standby budget is 1 uA at 70 C.

The fix stops the flops' clock inside the sequencer. A latch that is transparent while `clk` is low holds `en`, and `gated_clk` is `clk` and the latched `en`. Synthesis maps the latch onto `sky130_fd_sc_hd__dlxtn_1` and the gate onto `and2_0`, and every flop is clocked by `gated_clk`. The clock can only start or stop with a whole high phase. A late `en` at the latch can still give a runt first edge or none, which we accept because every flop is held in its clear while `en` is low and only the first synchronizer flop sees a D that differs from its Q when `en` rises.

| Gate netlist, ff, 1.9 V, 70 C, `en` low | vdd current |
|---|---|
| Previous RTL, clock running | 3.54 uA |
| Previous RTL, clock stopped | 0.0015 uA |
| Clock gate, clock running | 0.337 uA |
| Clock gate, clock stopped | 0.0012 uA |

The figures come from `make wake-standby`, which runs `tests/cases/wake_standby.sp` on the Yosys gate netlist through the kit's cell SPICE with the combined libraries and the sign-off start-up file (`set ngbehavior=hsa`), and averages the current over twelve clock periods. The previous RTL's netlist was synthesised with the same script and run on the same deck. With the gate in, the current is the same at PRE_CYCLES 6 and READY_CYCLES 16 (0.337 uA, 0.0016 uA stopped) as at 2 and 4, because stopped flops draw no clock current. The earlier 3.9 uA came from another deck and was not rerun. What remains with the clock running is the latch's own clock input. The kit's integrated clock gate, `sky130_fd_sc_hd__dlclkp_1`, swapped into the netlist by hand for the latch and the AND, drew 0.341 uA on the same deck, so we kept the RTL latch.

In the OpenROAD flow the clock tree runs from `clk` to the latch and through the AND to the flops (`signoff sim -j 1 signoff/selkie_lna.toml flow`: setup slack 7.94 ns, hold slack 0.152 ns, 0 routing violations).
