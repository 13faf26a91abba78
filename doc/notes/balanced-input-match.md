# Input match with the balanced output

S11 at 2.14 GHz is -9.995 dB at ff_hot with the balun, against -10.99 dB with L2 and the single-ended load, and -9.20 dB at the ff, high resistance and capacitance, 1.9 V, 70 C crossing against -10.07 dB. The specification's -8 dB holds everywhere. The single-ended budget of -10.4 dB is no row of the balanced output.

The output load reaches the input through the supply. Stage 2's RF current returns through vdd's 1 nH bond, which stage 1 shares through L1. With that bond set to 1 pH, S11 at ff_hot reads -8.22 dB single-ended and -8.91 dB with the first balun of 8.5 and 11 nH, against -10.99 and -9.99 dB with the bond (extracted core, runs not committed), so the bond improves the match in both cases, and less with the balun, whose load current has a different phase. We did not tune the match for the balanced output, because it would need its own Ls or gate coil, and the single-ended output sets both.
