# Blocker and intercept on the model

Made by `make model-sweeps` with report/model_sweeps.py, from the parameter files of `signoff sim signoff/selkie_lna.toml model` in build/signoff/selkie_lna.sim.model/spec/model and the transistor runs of `signoff sim sweeps/model.toml blocker --corner tt` in build/signoff/model.sim.blocker/spec. Every parameter file was written from the extracted core at its corner.

## Gain under a 1.95 GHz blocker

Change of the gain of a -50 dBm wanted tone at 2.14 GHz against the blocker's available power, on the model, relative to the wanted tone alone.

| Blocker (dBm) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| -40 | -0.04 | -0.04 | -0.04 | -0.04 | -0.04 |
| -39 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 |
| -38 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 |
| -37 | -0.02 | -0.02 | -0.02 | -0.02 | -0.04 |
| -36 | -0.02 | -0.01 | -0.02 | -0.02 | -0.05 |
| -35 | -0.01 | -0.00 | -0.01 | -0.01 | -0.03 |
| -34 | -0.01 | -0.00 | -0.01 | -0.01 | -0.02 |
| -33 | -0.03 | -0.03 | -0.03 | -0.04 | -0.06 |
| -32 | +0.02 | +0.04 | +0.02 | +0.00 | -0.01 |
| -31 | +0.01 | +0.02 | -0.01 | +0.00 | +0.05 |
| -30 | -0.02 | -0.00 | -0.04 | -0.05 | -0.01 |
| -29 | +0.06 | +0.10 | +0.03 | +0.00 | +0.11 |
| -28 | +0.09 | +0.09 | +0.03 | +0.04 | +0.27 |
| -27 | -0.03 | +0.01 | -0.03 | -0.05 | +0.10 |
| -26 | +0.15 | +0.25 | +0.10 | +0.05 | +0.36 |
| -25 | +0.18 | +0.20 | +0.06 | +0.09 | +0.42 |
| -24 | +0.02 | +0.04 | -0.04 | -0.08 | +0.13 |
| -23 | +0.25 | +0.19 | +0.15 | +0.08 | +0.27 |
| -22 | +0.13 | -0.16 | -0.01 | +0.06 | +0.14 |
| -21 | +0.06 | -0.30 | +0.01 | -0.07 | -0.08 |
| -20 | +0.01 | -0.53 | -0.03 | -0.02 | -0.28 |
| -19 | -0.14 | -0.99 | -0.24 | -0.02 | -0.30 |
| -18 | -0.70 | -1.31 | -0.77 | -0.48 | -0.76 |
| -17 | -0.75 | -1.72 | -0.73 | -0.34 | -1.05 |
| -16 | -0.98 | -2.76 | -1.30 | -0.55 | -1.53 |
| -15 | -2.01 | -3.62 | -2.19 | -1.22 | -2.73 |
| -14 | -2.68 | -5.16 | -3.08 | -0.87 | -3.21 |
| -13 | -4.01 | -3.52 | -4.47 | -2.52 | -4.67 |
| -12 | -5.24 | -4.08 | -3.42 | -3.21 | -5.23 |
| -11 | -3.72 | -7.04 | -3.86 | -3.84 | -6.34 |
| -10 | -3.18 | -6.38 | -6.21 | -6.73 | -6.25 |

The change follows the slope of the model's AM-AM table, whose points come from the transistor ramp 0.5 dB apart. Up to -30 dBm the table's gain departs from a straight line by up to 0.022 dB (ss_cold), so the columns step unevenly from one level to the next. A held blocker is also slower than the ramp that the table came from.

## Against the transistors at tt

The same change on the extracted core (a 300 ns hold, then a 100 ns fit), with the wanted tone under a -60 dBm blocker as the reference, beside the model's.

| Blocker (dBm) | Transistors (dB) | Model (dB) |
|---|---|---|
| -27 | +0.17 | -0.03 |
| -13 | -3.26 | -4.01 |

## Two-tone intercept

Equal tones at 1.95 and 1.931 GHz, the product at 1.969 GHz. The intercept is the mean of the extrapolations from -40 to -30 dBm a tone, each from the product against the small-signal gain, which a straight line of the fundamental's gain in power gives at zero drive. The slope is the product's over that range (3 for a pure third-order product).

| Corner | IIP3 (dBm) | Product slope | Gain alone (dB) |
|---|---|---|---|
| tt | -5.1 | 2.59 | 20.40 |
| ss_cold | -6.6 | 2.64 | 21.99 |
| ss_hot | -2.3 | 2.55 | 20.41 |
| ff_hot | -4.3 | 2.25 | 18.92 |
| ff_cold | -12.8 | 1.94 | 21.14 |
