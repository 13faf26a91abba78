# Noise figure at the passives-against-transistors crossing

At slow transistors with low resistance and capacitance, 1.7 V and 70 C (`ss_rclow_hot` in `sweeps/crossings.toml`), the extracted core reads a noise figure of 4.20 dB against the specification's 4.0 dB. Every other row holds there. Low poly resistance drops Rd1, so stage 1 gives less gain and M3's noise counts for more. In the extracted core M3 makes about a third of the output noise at that corner, M1 and the cascode M2 about 16% each, and Rd1 about 15%. The cascode's share was about 4% on the schematic. The finger stripes of M1 and M2 couple about 100 fF from x1 to src and another 100 fF from x1 to d1, and the cascode's noise reaches the output through that capacitance.

What was tried:
1. Rd1 from 90 to about 105 ohm, which took the five locked corners from 3.96 to 3.61 dB at worst. The crossing improved to 4.20 dB. A longer Rd1 would cost P1dB at the high-resistance crossing, which already reads -18.1 dBm (ff_rchigh_cold).
2. M3 20% wider, so 20% more current, on the schematic. The crossing improved by 0.15 dB for 0.47 mA, and P1dB at ff_rchigh_cold dropped by 1 dB. It was not kept.
3. L1 from 6.5 to 8.5 nH on the extracted core. The crossing moved from 4.34 to 4.18 dB and does not reach 4.0 dB.

The case stays in `signoff/pending` with its figure. The remedy that remains is a layout one: M1 and M2 drawn as one stacked device sharing the x1 diffusion, which leaves no metal on x1.
