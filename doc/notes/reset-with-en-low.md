# Reset taken while en is already low

With `en` low before `rst_n` fell, the RTL of `lna_wake` was never cleared, while its gate netlist was. A testbench that declares `en` low, drives `rst_n` low at time zero (or from unknown at 1 ps) for 200 ns with the clock running, releases it and raises `en` 100 ns later read `rdy` unknown in reset and after the release, and `pre` and `rdy` unknown in each of 12 periods of the first wake: 26 unknown outputs a case, and `rdy` never rose. The same cases on the Yosys gate netlist, with the kit's functional cell models in Icarus, read none, and `rdy` rose 7 periods after `en`.

The flops clear on `negedge clear_n`, and `clear_n` was `assign`ed from `rst_n & en`. Icarus settles a continuous assignment's first value before the procedures wait on it, so with `en` low `clear_n` was 0 without an edge, and the later fall of `rst_n` left it at 0. The clock gate had latched the low `en`, so no clock edge reached the flops either. When `en` rose, `count` was unknown, the `if` on it took its `else` branch, and `pre_done`, `pre` and `rdy` stayed unknown until `en` first fell. The kit's cell models clear by level, which is why the gates passed. The reset test drove `rst_n` low while `en` was still unknown, so `clear_n` went from X to 0 as an edge and the case was never run.

The fix computes `clear_n` in `always_comb`. The language runs an `always_comb` once at time zero after every procedure has started, so a `clear_n` that is low from the start still falls as an edge that the flops see. Two other forms were tried first and refused by Yosys's SystemVerilog front end: the flops sensitive to `negedge rst_n or negedge en` with `if (!clear_n)` ("condition cannot be matched to any signal from the event list"), and the same with one `if` for each signal ("multiple asynchronous loads unsupported").

The reset test now also runs the two cases above in copies of their own. On the old RTL it read `reset_unknowns = 52`, and on the fixed RTL 0 with `rdy` 7 periods after `en` in both (`benches/logic/reset_test.sh`, Icarus 13.0). On copies of the fixed RTL with one flop's reset removed, it read 9 for `rdy`, 1 for `pre_done`, 88 for `count` and 0 for `sync`, whose missing reset the test still does not show.

The gate netlist has the same cells with the same connections, but `abc` now lists them in another order and swaps `count[0]` and `count[1]` on the inputs of one `nor3b_1`, one `nand3_1` and one `xnor2_1`. The two bits are equal whenever the counter rests (0 in standby, 4 once it has saturated). The `supply` bench at tt moved from 5.8990 to 5.8988 mA enabled and from 0.21674 to 0.21668 uA in standby, and the `wake` and `flow` benches at tt read the same as before (`signoff sim signoff/selkie_lna.toml BENCH --corner tt`).
