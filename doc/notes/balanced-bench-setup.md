# Setting up the balanced benches

Four faults of the first balanced benches, each found on its first run:

- With `rf_out` left open, Cout's top plate had no DC path, and every operating point fell back to a transient one with "singular matrix: check node xdut.rf_out" in the log. `lna_rf_bal` now holds rf_out at vss through 30 kohm of res_high_po, which loads the d2 tank (about 380 ohm) by 1%.
- `ac lin 2 1.95e9 2.14e9` gives one point in ngspice, at 1.95 GHz, so the deck's index of the second point failed. The ac bench runs three points and reads the first and the last.
- A second AC sweep ahead of the noise analysis left no plot named noise1 for `setplot`. The balance sweep for the datasheet now runs after the noise analysis.
- The stability bench's transformer had its current-controlled source between out_n and out_p the wrong way round, so port 2 saw a negative resistance and K read -4.2e6. The source now takes its current in at out_p, and K reads 99 to 157 at the five corners.
