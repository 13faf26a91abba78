# Stage 2 noise with a 50 ohm stage-1 load

With Rd1 near 54 ohm the first stage gave 12 dB from half the EMF to d1, and M3 then added 0.59 to the noise factor at typical and 0.96 at ff_hot. The noise figure reached 4.5 dB at ff_hot, over the specification's 4.0 dB.

Fix: Rd1 is 90 ohm, which lifts the stage-1 gain to 15.6 dB at typical, and L2 drops from 10 to 8.5 nH to hold the total near 19.5 dB. M3 now adds 0.26 at typical and 0.41 at ff_hot, and the noise figure is 3.2 dB at ff_hot (ac bench in the sign-off run, schematic).
