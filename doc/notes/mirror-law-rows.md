# Mirror cell after the bias law: spine short, latch-up spacing and the replica fault

Drawing the bias law into `lna_mirror` made the cell 76.4 x 57.4 um (it was 60 x 45.4 um). The NMOS mirror became two rows of 16 units of 10/2 um, the lower row the upper one turned about the array centre (xmn0 and xmnc in the middle, 20 xmw and 6 xmn2 units around them, a dummy at each row end). The 2:3 PMOS pair went beside the PMOS mirror in the same well, and the 4 um res_high_po of the Widlar leg sits at the array's right end. The cell is placed with its right edge 2 um clear of Cin1, and the iref switch, the iref port and the vdd riser above its left end follow its left edge.

The first drawing failed in three places.

- LVS found vcas and `on` as one net. The wider cell put the `off`, `on` and vb1 pins under the bias spine, so the via2 that lifts `on` to its tap landed on the vcas column (with the met3 spacing errors beside it). Fix: the three nets step left on metal2 above the upper row, so that their pins stay left of the spine.
- Magic's DRC reported LU.3 on the two switches. Level with the upper row they sat 22.8 um from the nearest n-tap. Fix: they are level with the lower row, 10.8 um from the PMOS ring, as before.
- The replica-via fault no longer reached LVS. Its floating M1r gates have no DC path to a port, so `layout/merge_fingers.py` stops `make extract` and the fault's build fails, which signoff does not count as a catch. Fix: the fault is given as the command `make extract`, which must print "no DC path to a port".

The Widlar sources reach the resistor over a 2.5 um metal2 bus in each row, joined over the resistor by a 4.9 um strap, with 28 via1 on the resistor's head. By hand this is about 0.9 ohm in series with the 0.8 kohm, or about 0.12% of the law's resistance. The extraction keeps capacitance only, so the simulations do not see it.
