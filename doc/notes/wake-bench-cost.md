# Wake bench cost

The wake bench simulates the whole circuit, so the sequencer's gate netlist runs at transistor level beside the RF path. The 2.14 GHz tone holds the time step at its 15 ps maximum from start to end, so the number of time points is the record length over 15 ps. Every point evaluates all of the sequencer's transistors, although they switch only at the 26 MHz clock edges.

## Where the time goes

We ran the first 0.3 us of the old deck at tt with `rusage all`, once whole and once split into its two halves (hand-run copies of the deck that signoff wrote, schematic).

| Run | Equations | Time points | Newton iterations | CPU s |
|---|---|---|---|---|
| Whole circuit | 2207 | 20,119 | 50,670 | 45.7 |
| Sequencer alone, with its clock, reset and en | 2002 | 20,116 | 46,645 | 42.1 |
| RF part alone, bias_en and pre from sources | 214 | 20,017 | 55,682 | 3.5 |

The sequencer is 92% of the cost of a point. Its 375 transistors make 2002 of the 2207 equations, because the kit's FET models give each transistor internal nodes for a body resistor network (`rbodymod = 1`) and for drain and source series resistance. The nine dfrtp_1 flops hold 252 of those transistors. Matrix load took 30.4 s of the 45.1 s analysis, factoring 7.3 s and solving 3.2 s.

The clock edges hardly touch the step. In the old 1.8 us record only 974 of 120,581 steps were shorter than 15 ps, all within 2 ns of a clock edge. The tone sets the Newton count instead: the RF part alone needs 3.0 iterations a point with the tone and 2.0 without it, and each extra iteration evaluates the idle sequencer again.

These were tried and not kept:

- `.option bypass=1` made the 0.3 us run slower (58.2 s, 60,258 iterations).
- Loosening abstol, vntol or reltol by 10 to 1000 times, one at a time, changed the iteration count of the RF part by less than 5%. Only all three together brought it to 2.0 a point, which is too loose for a gain read to 0.02 dB.
- A longer step. The settled gain grows with the square of the step (table below), and at 20 ps the deck stops on a falling clock edge (see "Wake bench stopped at a clock edge").

## Changes

| Change | Before | After |
|---|---|---|
| Reset release | 100 ns | 10 ns |
| en, 1 ns after a rising clk edge (the slowest phase) | 193.3 ns | 39.46 ns |
| End of record | 1.8 us | 840 ns, 800 ns after en |
| Linear solver | default | KLU |

The gain is within 0.5 dB of its settled value 346 ns after en, and rdy rises 730 ns after en. Averaged over a clock period, the gain is within 0.01 dB of its settled value from 385 ns after en on, at tt, ss_cold and ff_hot. With the record ending 800 ns after en, the settled window (600 to 800 ns after en) and the window before it (400 to 600 ns) both lie after settling, so the extraction and its windows are unchanged. A wake that ends after 600 ns would stop the extraction with its never-settled error, so a slower design needs a longer record. KLU gave the same iterations and the same figures as the default solver and took 151 s against 168 s on the cut deck.

## Cost at tt

Both decks were run side by side, as signoff wrote them, with `ngspice -b run.sp` under `/usr/bin/time` (schematic).

| Bench | Record | Time points | Newton iterations | CPU s |
|---|---|---|---|---|
| Before | 1.8 us | 120,583 | 349,389 | 340 |
| After | 840 ns | 56,285 | 163,043 | 133 |

Through signoff (`signoff sim --schematic signoff/selkie_lna.toml wake --corner tt` under `/usr/bin/time`) the same benches took 331 s and 142 s.

## Figures

Each corner was run once with `signoff sim --schematic signoff/selkie_lna.toml wake --corner CORNER`, and the old bench at tt the same way (schematic).

| Corner | wake_ns | gain_db | drift_db | rdy_ns | rdy_gain_error_db | CPU s |
|---|---|---|---|---|---|---|
| tt, old bench | 346.15 | 19.056 | -0.0011 | 730.18 | 0.0523 | 331 |
| tt | 345.78 | 19.057 | 0.0019 | 730.18 | -0.0897 | 142 |
| ss_cold | 346.25 | 20.653 | 0.0003 | 730.40 | -0.0951 | 142 |
| ss_hot | 346.25 | 19.054 | 0.0010 | 730.36 | -0.0801 | 132 |
| ff_hot | 345.78 | 17.664 | 0.0020 | 730.07 | -0.0261 | 130 |
| ff_cold | 346.25 | 19.946 | 0.0017 | 730.07 | -0.0232 | 127 |

The per-cycle gain moves by up to 0.1 dB within 2 ns of every clock edge, and rdy rises on a clock edge. rdy_gain_error_db therefore depends on the RF phase at that edge, which changed when en moved.

## Time step

| Maximum step | Settled gain at tt, whole bench | RF part alone |
|---|---|---|
| 5 ps | | 19.0435 dB |
| 10 ps | 19.0484 dB | 19.0477 dB |
| 15 ps | 19.0569 dB | 19.0569 dB |
| 17.5 ps | 19.0631 dB | 19.0633 dB |
| 20 ps | | 19.0701 dB |
| 25 ps | | 19.0859 dB |

The step stays at 15 ps, 0.0085 dB above the 10 ps run of the same bench. At 17.5 ps the bench needs 13% fewer iterations but reads 0.0147 dB high.

## Shorter wake counts

With PRE_CYCLES at 2 and READY_CYCLES at 4, `pre` falls 191 ns after en at the slowest phase and rdy rises 268 ns after it, so the record now ends at 500 ns. At either phase both 100 ns gain windows of the wake-time rule start after the gain has settled. The IP also starts from standby now, with the clock running and the reference's output in triode, which adds nothing measurable to the cost.

| Run, `signoff sim -j 1 signoff/selkie_lna.toml wake` under `/usr/bin/time` | Record | Runs | CPU s |
|---|---|---|---|
| Before, `--corner tt`, PRE_CYCLES 6 | 840 ns | 1 | 134 |
| After, `--corner tt`, both phases of en | 500 ns | 2 | 151 |
| After, `-j 3 --corner ss_cold,ff_cold`, both phases of en | 500 ns | 4 | 315 |

A run now takes 76 to 79 CPU s, against 134 s at tt before and 309 s at ff_cold (the latter from the parasitics work's own timing).

The phase is a deck parameter, `en_delay_ns`, which the rows at the fastest phase set with `at`. signoff looks for the parameter in the deck's element values and expressions, and refused the deck while the parameter was used only inside a second `.param` line, so the enable source's expression names it itself.
