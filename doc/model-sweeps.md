# Blocker and intercept on the model

Made by `make model-sweeps` with scripts/model_sweeps.py, from the parameter files of `signoff sim signoff/selkie_lna.toml model` in build/signoff/selkie_lna.sim.model/spec/model and the transistor runs of `signoff sim sweeps/model.toml blocker --corner tt` in build/signoff/model.sim.blocker/spec. Every parameter file was written from the extracted core at its corner.

## Gain under a 1.95 GHz blocker

Change of the gain of a -50 dBm wanted tone at 2.14 GHz against the blocker's available power, on the model, relative to the wanted tone alone.

| Blocker (dBm) | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| -40 | -0.04 | -0.04 | -0.04 | -0.04 | -0.04 |
| -39 | -0.04 | -0.04 | -0.04 | -0.04 | -0.04 |
| -38 | -0.04 | -0.04 | -0.04 | -0.04 | -0.04 |
| -37 | -0.03 | -0.03 | -0.03 | -0.03 | -0.04 |
| -36 | -0.03 | -0.04 | -0.03 | -0.03 | -0.04 |
| -35 | -0.03 | -0.04 | -0.03 | -0.03 | -0.04 |
| -34 | -0.04 | -0.04 | -0.03 | -0.04 | -0.05 |
| -33 | -0.06 | -0.08 | -0.06 | -0.06 | -0.09 |
| -32 | -0.03 | -0.05 | -0.03 | -0.04 | -0.06 |
| -31 | -0.05 | -0.07 | -0.05 | -0.06 | -0.09 |
| -30 | -0.09 | -0.12 | -0.09 | -0.10 | -0.14 |
| -29 | -0.07 | -0.10 | -0.05 | -0.08 | -0.13 |
| -28 | -0.09 | -0.13 | -0.08 | -0.09 | -0.15 |
| -27 | -0.16 | -0.22 | -0.14 | -0.17 | -0.26 |
| -26 | -0.11 | -0.17 | -0.09 | -0.13 | -0.23 |
| -25 | -0.15 | -0.23 | -0.13 | -0.15 | -0.28 |
| -24 | -0.27 | -0.38 | -0.24 | -0.27 | -0.44 |
| -23 | -0.23 | -0.36 | -0.19 | -0.24 | -0.42 |
| -22 | -0.34 | -0.51 | -0.31 | -0.33 | -0.56 |
| -21 | -0.40 | -0.60 | -0.35 | -0.41 | -0.68 |
| -20 | -0.42 | -0.67 | -0.36 | -0.43 | -0.74 |
| -19 | -0.49 | -0.81 | -0.45 | -0.48 | -0.84 |
| -18 | -0.82 | -1.21 | -0.75 | -0.78 | -1.23 |
| -17 | -0.67 | -1.14 | -0.60 | -0.65 | -1.16 |
| -16 | -0.84 | -1.50 | -0.82 | -0.76 | -1.34 |
| -15 | -1.29 | -2.27 | -1.31 | -1.13 | -1.83 |
| -14 | -1.46 | -2.97 | -1.66 | -1.13 | -2.01 |
| -13 | -2.36 | -4.15 | -2.71 | -1.42 | -2.77 |
| -12 | -3.09 | -4.62 | -3.30 | -1.84 | -3.60 |
| -11 | -4.00 | -5.47 | -4.17 | -2.59 | -4.52 |
| -10 | -4.93 | -6.46 | -5.02 | -3.47 | -5.46 |

The change follows the slope of the model's AM-AM table, whose points come from the transistor ramp 0.5 dB apart with about 0.01 dB of ripple, so the columns step unevenly from one level to the next. A held blocker is also slower than the ramp that the table came from.

## Against the transistors at tt

The same change on the extracted core (a 300 ns hold, then a 100 ns fit), with the wanted tone under a -60 dBm blocker as the reference, beside the model's.

| Blocker (dBm) | Transistors (dB) | Model (dB) |
|---|---|---|
| -27 | -0.11 | -0.16 |
| -13 | -2.02 | -2.36 |

## Two-tone intercept

Equal tones at 1.95 and 1.931 GHz, the product at 1.969 GHz. The intercept is the mean of the extrapolations from -40 to -30 dBm a tone, and the slope is the product's over that range (3 for a pure third-order product).

| Corner | IIP3 (dBm) | Product slope | Gain alone (dB) |
|---|---|---|---|
| tt | -6.7 | 2.96 | 19.58 |
| ss_cold | -8.2 | 3.02 | 21.18 |
| ss_hot | -5.7 | 3.00 | 19.51 |
| ff_hot | -6.6 | 2.85 | 18.18 |
| ff_cold | -9.1 | 2.85 | 20.50 |
