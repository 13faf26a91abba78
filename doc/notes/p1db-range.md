# Compression beyond the last power step

Two early gain plans (about 15 dB, and about 17 dB with a 0.25 um M3 at 2.5 mA) did not compress by 1 dB at -10 dBm, the last of the six power steps, at some corners. The compression extraction refuses to extrapolate, so those corners had no P1dB at all. The class-AB first stage lifts its own current from 2.4 to about 6.6 mA over the steps and stays linear, and stage 2 was not driven hard enough to compress either.

Fix: the stage-1 gain was raised (Rd1 90 ohm) so stage 2's gate swing sets compression, and the total gain sits near 19.5 dB. With L2 at 9 nH, P1dB lay between -16.3 and -12.7 dBm, which missed the -16 dBm stretch at ss_cold. With L2 at 8.5 nH it lies between -15.2 and -11.7 dBm over the five corners (compress bench in the sign-off run, schematic), inside the measured range with 1.7 dB to spare at ff_hot.
