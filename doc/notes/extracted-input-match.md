# Input match lost on the extracted core

The first extraction of the drawn core read S11 -9.1 dB at the typical corner against -17 dB on the schematic, 1.1 dB inside the specification's -8 dB. The input impedance had moved from 37.7 + j2.1 ohm to 30.5 + j21.8 ohm. The gate wiring of M1 (its gate ring, the Rb1 feed and the Cin top plates) adds about 65 fF at g1, and the finger stripes couple x1 to src by about 100 fF. Both add to the gate capacitance, which lowers the real part (about gm Ls / Cgs) and the resonance. Retuning Lg alone brought S11 no lower than -12 dB.

Fix: Ls is 1.1 nH instead of 0.8 nH, which brings the real part back to about 36 ohm, and the off-chip Lg is 9.0 nH instead of 10.2 nH. The replica source resistor follows Ls, since it must be four times the series resistance of Ls (3.7 ohm at Q 4), so xrsr is drawn 7.28 um wide instead of 10 um. The bias error without mismatch is -0.54% at typical (`signoff sim signoff/selkie_lna.toml mismatch --samples 0 --corner tt`, extracted).

The larger Ls cost about 0.6 dB of gain and raised the noise figure to 3.96 dB at ff_hot, 0.04 dB inside the limit. Rd1 went from 90 to about 105 ohm (drawn 2.6 um long instead of 2 um), which raised the stage-1 gain. The extracted core then reads S11 -18.3 to -14.7 dB, NF 2.19 to 3.61 dB and P1dB -15.6 dBm or better over the five corners (`signoff sim signoff/selkie_lna.toml ac compress`, extracted).
