# Wake bench stopped at a clock edge

With a 20 ps maximum time step, the wake bench stopped at the typical corner with "Timestep too small" at 173 ns, on a falling clock edge before `en` rose. At 10 ps it ran in 8.3 minutes, which is too long for a bench that runs at five corners.

Fix: the maximum step is 15 ps (31 points a cycle at 2.14 GHz). It runs at all five corners in about 6 minutes each, and the settled gain differs from the 10 ps run by 0.01 dB at typical.
