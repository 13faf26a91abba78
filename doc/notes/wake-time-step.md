# Wake bench stopped at a clock edge

With a 20 ps maximum time step, the wake bench stopped at the typical corner with "Timestep too small" on a falling clock edge before `en` rose, at 173 ns in the first run and at 134.6 ns in a hand-run copy of the 1.8 us deck. The stop is numerical. The same deck with `method=gear` ran through, and with KLU it stopped earlier, on the falling edge at 96.2 ns. A clock period of 38.46153846 ns or `.option minbreak=1e-13` did not change it. At 10 ps the bench ran in 8.3 minutes, which is too long for a bench that runs at five corners.

Fix: the maximum step is 15 ps (31 points a cycle at 2.14 GHz) with the default trapezoidal integration. Gear is not used because it damps the tone: on the RF part alone at 15 ps it reads the settled gain 0.026 dB below the 10 ps trapezoidal run. On the 840 ns record of "Wake bench cost" the bench runs through at all five corners in 127 to 142 CPU seconds each, and the settled gain at tt is 19.0569 dB against 19.0484 dB at 10 ps.
