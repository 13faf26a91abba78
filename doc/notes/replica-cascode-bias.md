# Replica cascode bias

M1's current is copied from the replica pair M1r and M2r, drawn at 1:3.84 of M1 and M2. The replica's cascode M2r has its drain on vb1 (0.67 to 0.79 V over the corners), while M2 has its drain on d1, about 50 mV below vdd. Through DIBL in the 0.15 um cascodes, x1 sits 32 to 94 mV above xr, and M1 at that higher drain voltage draws more than four times M1r. The 1:3.84 ratio takes out that excess at typical only. At the fast corners M2r is also close to the edge of saturation (83 mV of Vds at ff_cold, 125 mV at ff_hot), so the gap, and the error with it, grows there.

This is not fixed. The attempts below bring the spread over the five corners from 11.6% down to about 7%, against the 6% that a systematic error within 3% each way allows, and the rest sits in the two mirrors and in the replica resistor's temperature coefficient. The case is listed in `signoff/pending` with its figure, and the error at every corner and crossing is in the README, from `make bias-error`.

## Error without mismatch

`signoff sim signoff/selkie_lna.toml mismatch --corner X --samples 0` on the extracted core, and `signoff sim sweeps/crossings.toml mismatch --corner X --samples 0` at the crossings. The design review asks for this systematic error to stay within 3% at each locked corner. The table below is the circuit with the poly replica resistor and Ls at 1.1 nH.

| Corner | Error (%) | M1 (mA) |
|---|---|---|
| tt | -0.55 | 2.347 |
| ss_cold | -2.77 | 2.294 |
| ss_hot | -0.65 | 2.345 |
| ff_hot | +6.32 | 2.511 |
| ff_cold | +3.12 | 2.434 |
| ss_cold_1v9 | -0.29 | 2.352 |
| ff_hot_1v7 | +3.38 | 2.441 |
| ss_rclow_cold | -6.82 | 2.198 |
| ss_rclow_hot | -4.49 | 2.254 |
| ff_rchigh_cold | +7.43 | 2.536 |
| ff_rchigh_hot | +10.09 | 2.600 |

The crossings show a second term that the cascode cannot remove. The replica's source resistor follows the poly corner, while the lumped coil's series resistance does not. At ff_hot (low poly) sr sits 1.3 mV below src, and at ss_cold (high poly) 0.9 mV above it, which is worth 1.5 to 2% of M1's current each way at gm/ID near 16. At the crossings, where the poly corner runs against the transistor corner, this term adds to the cascode's instead of offsetting it.

## Where the error comes from

Operating point on the schematic, each stage of the chain against its own ratio:

| Corner | NMOS mirror (%) | PMOS mirror (%) | M1 against 4 times M1r (%) | Total (%) |
|---|---|---|---|---|
| tt | -1.23 | -0.33 | +0.98 | -0.59 |
| ss_cold | -2.59 | -0.94 | +0.72 | -2.82 |
| ff_hot | -0.27 | +0.26 | +6.30 | +6.28 |
| ff_cold | -1.09 | -0.10 | +4.33 | +3.09 |

The NMOS mirror errs because its output device xmn1 has its drain on vp, 0.43 V at ss_cold, well below the diode's own drain voltage. That term runs the other way from the replica's, so it helps today and would be left alone by a cascode fix.

## Attempts

Each on the schematic with the operating point, checked against the bench at tt (the two agree to 0.01% once ngspice runs with the same start-up file as signoff).

1. vcas from an ideal source, 0.9 to 1.4 V (today 1.34 to 1.44 V from the diode stack). The spread over the five corners is smallest near 1.1 V, from -2.76% (ss_cold) to +5.49% (ff_hot). Lowering vcas brings M2r out of triode, but M2r's drain stays 1 V below M2's, so the DIBL gap stays 25 to 65 mV and ff_hot stays out of budget. Lowering vcas alone cannot meet 3%.
2. M2r's drain and xmp1's drain moved to a new node y, with vb1 held an ideal 0.2 to 0.6 V below y. At 0.4 V the five corners read -5.39% to -0.76% at vcas 1.1 V, a spread of 4.6%, and the 1:3.84 ratio now over-corrects by about 3%. With the ratio put back (an offset of +3.1%) the corners would read -2.3% to +2.3%. Above about 0.5 V xmp1 runs out of headroom at ss_cold (0.3 V of Vsd at 0.6 V of shift).
3. The same shift made by a resistor divider from y to vss with vb1 at its tap, and the offset made by a resistor in xmp0's source (about 1.15% for each 10 ohm). With 5 uA in the divider, 0.45 V of shift and 50 ohm in xmp0's source, the corners read -0.94% to +3.60%, and about 39 ohm should centre them near +/-2.3% (estimated from that slope, not run). The divider's current comes out of the replica and varies with the poly corner, so a larger divider current widens the spread (40 uA gave 5.9%).

4. Both cascodes at L = 0.25 um, on the schematic, with M1r at 1:4 (24 fingers) to centre it. The DIBL gap shrinks and the five corners read -2.53% (ff_cold) to +2.84% (ss_hot), within budget, but the noise figure on the schematic rises from 3.08 to 3.62 dB at ff_hot and from 3.55 to 3.87 dB at the slow low-resistance crossing. Not kept.
5. With the metal replica resistor and Ls at 0.85 nH in place (five corners -4.49% to +7.12%), M2r's drain on y and a level shift of about 0.33 V from a 6.6 kohm res_high_po carrying 50 uA that a third NMOS mirror leg sinks from vb1, on the schematic. The spread falls to 8.0% (-14.95% to -6.95%, with the sink's 8% taken from the replica). Not kept.
6. As 5, with a 0.45 V shift from a 5 uA divider (res_high_po 90 and 140 kohm) and the vcas diodes widened to 200 um so that vcas falls to 1.19 to 1.32 V. The five corners read -8.81% to -1.59%, a spread of 7.2%. Split by stage, the NMOS mirror errs -0.27% to -2.59% (xmn1's drain at vp), the PMOS mirror -1.05% to -3.14% (xmp1's drain now on y, higher than vb1), and M1 against four times M1r -3.22% (ff_cold) to +1.06% (ss_hot). The last term is now mostly the replica resistor, whose met1 moves with temperature by 3.2e-3/K while the lumped coil's resistance is fixed. Centred, the corners would still sit near +/-3.6%. Not kept, because it needs new devices in the mirror cell and the replica wiring and still misses.

## What the fix needs

A fix within 3% needs three things together: the level shift of attempts 2, 3 and 6, which only works if M2r's drain leaves vb1, cascoded NMOS and PMOS mirrors, so that xmn1 and xmp1 see the drain voltages of their diodes, and a replica resistor whose temperature coefficient matches what the coil's resistance does. In the core layout M2r's drain plates are tied to the M1r gate rings beside M1, in the stage 1 wiring, so the split has to be drawn there, together with the mirror cell's new devices (the divider resistors and the source resistor of xmp0). Shifting the offset back into the replica ratio (M1r at 1:4, 120 um) is the cleaner way to get the +3% and also sits in the stage 1 wiring. The poly-corner term of the replica's source resistor belongs to that resistor's own design and decides whether the crossings can come within 3%.
