# Blocker and intercept on the model

Made by `make model-sweeps` with report/model_sweeps.py, from the parameter files of `signoff sim signoff/selkie_lna.toml model` in build/signoff/selkie_lna.sim.model/spec/model and the transistor runs of `signoff sim sweeps/model.toml blocker --corner tt` in build/signoff/model.sim.blocker/spec. Every parameter file was written from the extracted core at its corner.

## Gain under a 1.95 GHz blocker

Change of the gain of a -50 dBm wanted tone at 2.14 GHz against the blocker's available power, on the model, relative to the wanted tone alone.

| Blocker (dBm) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| -40 | -0.04 | -0.04 | -0.04 | -0.04 | -0.04 |
| -39 | -0.03 | -0.03 | -0.04 | -0.04 | -0.05 |
| -38 | -0.03 | -0.03 | -0.03 | -0.03 | -0.05 |
| -37 | -0.02 | -0.01 | -0.02 | -0.03 | -0.04 |
| -36 | -0.02 | -0.00 | -0.02 | -0.03 | -0.05 |
| -35 | -0.01 | +0.01 | -0.01 | -0.02 | -0.04 |
| -34 | -0.01 | +0.01 | -0.01 | -0.02 | -0.03 |
| -33 | -0.03 | -0.01 | -0.04 | -0.05 | -0.06 |
| -32 | +0.02 | +0.07 | +0.02 | -0.02 | -0.01 |
| -31 | +0.01 | +0.05 | -0.00 | -0.02 | +0.05 |
| -30 | -0.02 | +0.04 | -0.03 | -0.07 | -0.02 |
| -29 | +0.05 | +0.14 | +0.04 | -0.04 | +0.10 |
| -28 | +0.07 | +0.13 | +0.03 | +0.00 | +0.27 |
| -27 | -0.03 | +0.08 | -0.04 | -0.09 | +0.10 |
| -26 | +0.14 | +0.31 | +0.10 | -0.02 | +0.36 |
| -25 | +0.17 | +0.30 | +0.07 | +0.03 | +0.42 |
| -24 | +0.02 | +0.21 | -0.02 | -0.14 | +0.14 |
| -23 | +0.24 | +0.45 | +0.17 | -0.02 | +0.27 |
| -22 | +0.13 | +0.23 | +0.03 | -0.02 | +0.14 |
| -21 | +0.07 | +0.18 | +0.05 | -0.19 | -0.07 |
| -20 | +0.02 | +0.05 | +0.05 | -0.18 | -0.19 |
| -19 | -0.15 | -0.14 | -0.14 | -0.21 | -0.35 |
| -18 | -0.70 | -0.70 | -0.64 | -0.71 | -1.15 |
| -17 | -0.67 | -0.73 | -0.60 | -0.65 | -0.81 |
| -16 | -1.19 | -1.46 | -1.14 | -0.95 | -1.86 |
| -15 | -2.13 | -2.60 | -2.03 | -1.63 | -2.57 |
| -14 | -2.76 | -2.91 | -2.63 | -2.13 | -3.41 |
| -13 | -3.87 | -3.82 | -3.71 | -3.24 | -4.52 |
| -12 | -4.19 | -4.49 | -3.97 | -3.90 | -5.53 |
| -11 | -5.05 | -3.84 | -4.88 | -4.73 | -5.32 |
| -10 | -6.11 | -4.28 | -5.11 | -5.73 | -6.91 |

The change follows the slope of the model's AM-AM table, whose points come from the transistor ramp 0.5 dB apart. Up to -30 dBm the table's gain departs from a straight line by up to 0.025 dB (ss_cold), so the columns step unevenly from one level to the next. A held blocker is also slower than the ramp that the table came from.

## Against the transistors at tt

The same change on the extracted core (a 300 ns hold, then a 100 ns fit), with the wanted tone under a -60 dBm blocker as the reference, beside the model's.

| Blocker (dBm) | Transistors (dB) | Model (dB) |
|---|---|---|
| -27 | +0.16 | -0.03 |
| -13 | -3.46 | -3.87 |

## Two-tone intercept

Equal tones at 1.95 and 1.931 GHz, the product at 1.969 GHz. The intercept is the mean of the extrapolations from -40 to -30 dBm a tone, each from the product against the small-signal gain, which a straight line of the fundamental's gain in power gives at zero drive. The slope is the product's over that range (3 for a pure third-order product).

| Corner | IIP3 (dBm) | Product slope | Gain alone (dB) |
|---|---|---|---|
| tt | -4.9 | 2.56 | 20.40 |
| ss_cold | -7.5 | 2.93 | 20.70 |
| ss_hot | -2.5 | 2.63 | 20.14 |
| ff_hot | -5.6 | 1.89 | 19.82 |
| ff_cold | -13.0 | 1.87 | 21.20 |
