# Intercept fit pulled down by a compressed fundamental

The model sweeps took the intercept as the mean of `pin + (fundamental - product) / 2` over the two-tone points from -40 to -30 dBm a tone. A memoryless cubic with a -12.8 dBm intercept read -12.91 dBm, because two equal tones compress the fundamental by 3 P/P_IIP3 in amplitude, which is 0.5 dB at -30 dBm. Taking the fundamental at the lowest point alone still read -12.82 dBm.

Fix: the small-signal gain is a straight line of the fundamental's amplitude gain against the tone power in watts, taken back to zero drive. That line is exact for a third-order device, and the cubics in the test (intercepts from -12.8 to 0 dBm, compressive and expansive) now read within 0.01 dB. On the model's own two-tone runs the intercepts move by 0.04 dB at most (ff_cold, -12.76 to -12.80 dBm), so the record's one-decimal figures are unchanged.
