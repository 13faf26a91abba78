# Input match at the fast, high-resistance crossing with the bias law

With the bias law in, S11 at 2.14 GHz is -10.09 dB at fast transistors with high resistance and capacitance, 1.9 V and 70 C (`ff_rchigh_hot`), against the budget of -10.4 dB anywhere. The five locked corners hold it, the worst being ff_hot near -11.0 dB. At that crossing the law gives M1 0.91 times its typical current, because the resistor corner lowers it more than the heat raises it, and the high capacitance corner adds to Cgs. The real part of the input, near gm Ls / Cgs, falls below 50 ohm.

Three attempts, each on the extracted core with `signoff sim sweeps/crossings.toml ac gate_noise --corner ...`:

1. As built, with the off-chip gate coil at 8.5 nH: -10.09 dB.
2. The gate coil from 7.7 to 9.0 nH (`--at lg=...`). The best at the crossing is -10.39 dB at 8.0 nH, where the crossing's own real part limits it, and the fast, 1.7 V, 70 C crossing falls to -10.70 dB. The coil stays at 8.5 nH.
3. Ls from 0.85 to 0.90 and 0.95 nH, which raises the real part. S11 at the crossing reads -10.54 and -11.02 dB, but the noise figure with M2's and M3's gate resistance at ss_hot rises from 3.47 to 3.53 and 3.59 dB, over its own 3.5 dB budget at a locked corner. Ls stays at 0.85 nH.

The noise figure at ss_hot and S11 at this crossing pull Ls in opposite directions, and the supply budget at 70 C keeps M1 from carrying more current. The case stays open in `signoff/pending` with its best figure.
