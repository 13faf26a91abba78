# Reset test missed flops behind the en clear

The first reset test sampled the outputs only while reset was held (clock unknown, stopped and running) and after reset was released with en low. On a copy of lna_wake with the reset taken off `count`, it still read `reset_unknowns = 0`. The clear is `rst_n & en`, so while en is low every flop that feeds an output is held clear, and `pre` is gated by the clear as well. A missing reset on `count` or `pre_done` therefore never reaches bias_en, pre or rdy in those moments, and a running clock loads `pre_done` from the cleared counter before en can rise.

Fix: the test now releases reset with en low and the clock stopped, raises en before any clock edge, and samples once there and for 20 cycles with the clock running. The reset held with the clock running and the release with en low follow after that. On copies of the RTL in /tmp with one reset removed, run through `benches/logic/reset_test.sh` (Icarus 13.0), the counts were:

| Flop without its reset | reset_unknowns |
|---|---|
| none (rtl/lna_wake.sv) | 0 |
| rdy | 5 |
| pre_done | 1 |
| count | 40 |
| sync | 0 |

The synchronizer is still not caught. Its first edge after en rises shifts an unknown into `sync[1]`, and Icarus takes the `else` branch of an `if` on X, so `count` holds and the two flops refill from en. In hardware the same flops are refilled by the second clock edge, so the wake is at most one cycle late.
