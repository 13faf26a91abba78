# Real-number model

`model/selkie_lna.sv` is a complex-envelope model of the amplifier for system and logic simulation in Verilator. Its input is the envelope of the source EMF around a 2.14 GHz reference carrier, and its output is the envelope at the mixer gate. Every parameter comes from transistor runs at the same corner, written to a parameter file that the model reads at start-up.

## Signals and time base

The model is clocked at the envelope sample rate, 3.8 GHz (one sample every 263.16 ps). At that rate a 1.95 GHz tone is an envelope turning at -190 MHz, exactly 20 samples a turn, so every tone that the benches use has a whole number of samples per period. An envelope x stands for the real signal Re{x e^(j 2 pi 2.14 GHz t)}, with x in volts peak.

| Port | Dir | Type | Meaning |
|---|---|---|---|
| clk | in | logic | Envelope sample clock, 3.8 GHz |
| bias_en, pre | in | logic | From the sequencer |
| x_re, x_im | in | real | Source EMF envelope, V peak |
| y_re, y_im | out | real | Mixer gate envelope, V peak |

## Equations

Compression is looked up against the available input power of the envelope, p = 10 log10(abs(x)^2 / (8 * 50 ohm * 1 mW)). The ramp gives the gain and phase at 1.95 GHz against p, and the model uses them relative to the first point of the table:

    z[n] = C(p[n]) x[n],   C(p) = 10^((g(p) - g0) / 20) e^(j (phi(p) - phi0))

Between table points g and phi are interpolated linearly in p. Below the table C is 1. Above it the output amplitude is held at the table's last value, because a held gain would let the output grow without limit.

The linear gain differs at 1.95 and 2.14 GHz by about a decibel and some tens of degrees, so a single complex gain can't serve both. We use a two-tap filter that is exact at both carriers, with T the sample period and w = 2 pi (-190 MHz) T:

    y_lin[n] = h0 z[n] + h1 z[n-1],   h1 = (H214 - H195) / (1 - e^(-j w)),   h0 = H214 - h1

H195 and H214 are the AC gains from the EMF to the mixer gate. The noise is added at the output as a seeded complex Gaussian sample with

    E[abs(v)^2] = 2 (F - 1) 4 k 290 K 50 ohm abs(H214)^2 fs

which is the one-sided density of the architecture's noise equation spread over the envelope's bandwidth fs. F comes from .noise at 2.14 GHz.

The wake-up is a gain factor w(t) that multiplies y_lin and the noise:

| State | w(t) |
|---|---|
| bias_en low | 0 |
| bias_en high, pre high | P(t - t_en), the measured gain during precharge over H214 |
| bias_en high, pre low | S(t - t_pre), the measured gain after pre falls over H214 |

P and S are complex tables at a fixed step. Past the end of a table its last value holds. They are taken over the AC gain rather than over the end of their own record, so a gain that is still moving when the record ends stays visible as an error against H214.

## Parameter file

The parameter file is plain text, one item a line, in a fixed order, with counts ahead of each table and `end` as the last line. The model checks every key and count and stops with `$fatal` naming the file and the item if one is wrong or missing, so a truncated or garbled file can't run.

| Key | Values |
|---|---|
| corner | name |
| h195, h214 | real and imaginary part |
| nf_db | noise figure at 2.14 GHz |
| am_points, then am | count, then input dBm, gain dB and phase degrees a line |
| wake_step_ns | table step |
| pre_points, then pre | count, then real and imaginary part a line |
| settle_points, then settle | count, then real and imaginary part a line |
| end | |

`measure/model_params.py` writes the file from the transistor runs. It refuses a waveform file that is cut short, has a non-numeric field or lacks a column.

## Model bench

The `model` bench runs at every corner on the extracted core (`cell = "lna_core"`), in its own run folder:

| Run | What it gives |
|---|---|
| AC at 1.95 and 2.14 GHz, and from 0.5 to 4 GHz for the datasheet | H195, H214, the transistors' gain |
| .noise at 2.14 GHz | F, the transistors' NF |
| Amplitude ramp at 1.95 GHz, -40 to -4 dBm over 400 ns after 60 ns at -40 dBm | the AM-AM and AM-PM table, 0.5 dB apart, each point a fit over whole periods |
| `lna_rf` transient at -40 dBm and 2.14 GHz, `bias_en` rising at 5 ns and `pre` falling 153.8 ns later (the sequencer's shortest precharge, PRE_CYCLES + 2 clock periods), 400 ns in all so that the record passes the latest `rdy` and its last 200 ns follow the settling | P and S, 2.34 ns apart (five carrier periods), the transistors' wake time, settled gain and drift, and their gain error 2 clock periods (READY_CYCLES - PRE_CYCLES) after `pre` falls, where `rdy` rises |
| The six 40 ns steps of the compress bench | the transistors' P1dB |

The model is then built in the run folder and driven by `benches/model/model_tb.sv` with a 1.95 GHz tone from -40 to -4 dBm in 0.25 dB steps. Its P1dB is picked from its own output with the same pick as the compress bench, and the bench prints `p1db_error_db`, the model's P1dB less the steps'. Beside it the bench prints the model's pick at the six step levels alone (`model_steps_p1db_dbm`) and the ramp's own P1dB. The model at the six levels against the steps is the like-for-like comparison of the two curves.

The wake figures follow the wake bench's rule (`measure/wake.py`): the settled gain is the mean of the gains of single RF periods over the last 100 ns of the record, the drift is that less the mean over the 100 ns before, and the wake time runs from the `bias_en` edge to the first period from which every period stays within 0.5 dB of the settled gain. The model's own wake time is read by the same rule from its output in windows of nine samples.

The bench also prints the model's gain, NF and wake time beside the transistors', the transistors' drift (`wake_drift_db`), and fails if the model's gain at either carrier is more than 0.05 dB (or its phase at 1.95 GHz more than 0.5 degrees) from its parameter file, or its NF more than 0.1 dB. The model's NF comes from its output noise with no input. Its wake time comes from the same `bias_en` and `pre` edges as the transistor transient, so it shows that the tables are read back right, not that the model predicts anything new. Only `p1db_error_db` is a row, and it covers the AM-AM path alone.

The ramp and the steps are two measurements of the same circuit. Both are fast against nothing slower than the gate feeds (Rb1 with Cin and Cgs, about 41 ns, and Rb2 with Cc, about 22 ns), and the ramp spends about 33 ns on each 3 dB. Agreement between them therefore does not show that the AM-AM curve is quasi-static, and the curve must not be used for envelopes that change slower than the ramp did.

## The balanced output

The same model serves the balanced output with its own parameter file. The `model` bench of `signoff/selkie_lna_bal.toml` (`benches/balanced/model_driver.py`) runs the same five transistor runs on `lna_rf_bal` with the double-balanced mixer load, from the decks in `benches/balanced/`. There the output is the differential voltage between the two mixer gates, so H195, H214, the AM-AM table and the wake tables are taken from v(out_p) - v(out_n), and the noise from the differential output noise. The model's envelope output then stands for that differential voltage. The model itself is unchanged, and its P1dB is held to the balanced steps by the same `p1db_error_db` row.

## Logic bench

The `logic` bench runs once at typical. Benches share no results, so it repeats the AC, noise, ramp and wake runs on the extracted core at typical, writes its own parameter file and builds `benches/logic/logic_tb.sv` with `rtl/lna_wake.sv` and the model in Verilator. The ramp is not needed by a -40 dBm tone, but it keeps the parameter file whole and costs about 25 CPU seconds. The bench drives a -40 dBm tone at 2.14 GHz and a 26 MHz clock, and counts failures:

| Case | Check |
|---|---|
| `en` at 8 phases against `clk` | `pre` falls at the PRE_CYCLES + 3rd rising `clk` edge after `en` and `rdy` rises at the READY_CYCLES + 3rd, `bias_en` and `pre` rise with `en` |
| Gain at `rdy` | the model's output amplitude within 0.5 dB of its settled value (5 us after `en`) when `rdy` rises, at every wake-up |
| `en` falls, `rst_n` falls | `bias_en`, `pre` and `rdy` all low 50 ps later, with the clock running and with it stopped |
| `en` pulse of 10 ns, once across a rising edge and once between edges | outputs return low with `en`, `rdy` stays low, and the next wake-up has normal timing |
| Clock starting 1 us after `en` | `bias_en` and `pre` high and `rdy` low until the clock starts, then normal timing counted from the first edge |
| Every case | no rising edge of the sequencer's gated clock while `en` is low |

The same bench runs the Icarus reset test (`benches/logic/reset_tb.sv`), which starts with every input and flop unknown, asserts reset and counts the outputs that are X or Z. Two more copies of the sequencer have `en` low from the start and `rst_n` falling at time zero and 1 ps later, and are sampled in reset, after its release and through the first wake until `rdy` rises.

## Blocker and intercept on the model

`make model-sweeps` reads the parameter files of a `signoff sim` run of the model bench at every corner and runs the model, without transistors, for two records too long for CI: the gain at 2.14 GHz for a -50 dBm wanted tone under a 1.95 GHz blocker from -40 to -10 dBm, and a two-tone third-order intercept from tones at 1.95 and 1.931 GHz. The intercept is taken near 1.95 GHz because the AM-AM curve was measured there. Transistor runs of the blocker case at typical (`benches/blocker/blocker.sp`, the blocker held 300 ns before a 100 ns fit) at -27 dBm, the modem's leak, and at -13 dBm, near P1dB, are compared with the model. The results go to `doc/model-sweeps.md`, failures too.

A held blocker is the slowest envelope there is, slower than the ramp, so the blocker record leans on the curve in just the way the ramp comparison can't vouch for. The desensitization of a weak tone also follows the slope of the AM-AM table, and the table's point-to-point ripple of about 0.01 dB makes that column step unevenly with blocker power.
