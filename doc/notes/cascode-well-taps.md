# Well taps inside the cascode rows

The cascode units have 40 um fingers, so the middle of each diffusion lies about 20 um from the well's tap ring. Magic's full DRC gave 46 errors of the latch-up rule LU.3, which wants every p-diffusion within 15 um of an n-tap.

Fix: the units are spaced 1 um apart and an n-tap strip runs between each pair, so no diffusion is more than about 3 um from a tap. The first version had its li on the strip only. Those taps reached vdd through the well alone, and the sign-off LEF check failed with "PIN vdd is off its net's li1", because Magic's LEF writer counts the well as part of vdd and the checker does not. Each strip's li now runs on to the ring's outer side, under the gate bars, which are met1.
