# Model AC deck lost its noise plot and a carrier

The first model bench stopped at tt with "no such plot named noise1". The deck ran two AC analyses before `.noise`, and ngspice numbered the noise plots after them (noise2 for the spectrum, noise3 for the integrated noise), so the name that the ac bench uses did not exist here. The same run wrote one row for `ac lin 2 1.95e9 2.14e9`, so 2.14 GHz was missing as well, and the 0.5 to 4 GHz sweep in 36 points had no point at 2.14 GHz for the noise figure.

Fix: `.noise` runs first, so its spectrum is noise1 again, the carriers come from `ac lin 20` from 1.95 to 2.14 GHz (10 MHz apart, both ends included), and both sweeps have 176 points 20 MHz apart. The parameter writer refuses a file without a row at each carrier, and the bench refuses a noise sweep without 2.14 GHz.
