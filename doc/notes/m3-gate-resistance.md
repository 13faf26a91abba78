# M3 gate resistance

M3 is drawn as one 36-gate pfet row (w = 5 um, l = 0.25 um) with the replica's four gates (16 to 19) at its centre on vb2, and dummies at both ends. The first layout contacted each of M3's 30 gates at one end only, through the generator's single licon. That is W/3L = 6.67 squares a gate and 152 ohm of head, about 15.8 ohm in series with g2. The kit's models leave gate resistance out and the extraction is capacitance only, so only the schematic gate-noise run saw it, and there it added 0.112 dB at the crossing `ss_rclow_hot`. The extracted noise figure at that crossing was 3.915 dB, so the two together went past the specification's 4.0 dB.

## Fix

The gate bars of the nfet rows now serve M3 as well. At each end of the row a poly bar joins the gates level with the generator's heads and carries two licons a gate, under li and met1 bars that merge with the gate ring. The bars are split around gates 16 to 19, which keep their own heads and their met1 joins to the replica drain, so the replica stays on vb2. The pfet heads sit 0.045 um further out than the nfet ones, and the bars follow them, but the poly bar still starts 2.61 um from the row's centre, because the uncontacted gate ends stop at 2.63 um. The nfet rows are drawn exactly as before (an XOR of the two GDS files differs only inside the M3 row).

M3's gate resistance from the drawn geometry, at 48.2 ohm/sq:

| Part | Value |
|---|---|
| Gate poly, W/12L = 1.67 squares a gate | |
| Stems, 0.11 um at 0.25 um wide at each end, half of 0.44 squares | |
| Poly for 30 gates in parallel, 0.0629 squares | 3.03 ohm |
| Heads, 116 licons of 152 ohm in parallel | 1.31 ohm |
| Met1 gate ring, fed from its top right corner | about 0.9 ohm |
| Total | 5.24 ohm |

Gates 1 and 34 sit next to a dummy whose tie lies at the same end, so they get licons at one end only and the bar feeds them from their neighbours. The ring figure comes from a resistor network of the ring (met1 at 0.125 ohm/sq, the bars widening the top and bottom bands) with the gates drawn as distributed poly. With ideal metal the same network gives 4.28 ohm, close to the 4.34 ohm of the hand sum. The ring is fed from one corner because Cc's met4 lands there, and the met3 feed at the bottom left corner comes from Rb2 and the switches, which carry no RF current. In the same network a second RF feed at the bottom left corner takes the total to 4.61 ohm.

The gate-noise run draws this as `w=15.96 l=1 r=2.21` (poly body plus a fixed part for the heads and the ring).

## Results

Schematic gate-noise run (`signoff sim sweeps/crossings.toml gate_noise --schematic --corner ss_rclow_hot,ff_hot`), noise figure added by M2's and M3's gate resistance:

| Corner | One-end contacts, 15.8 ohm (dB) | Both ends, 5.24 ohm (dB) |
|---|---|---|
| ss_rclow_hot | 0.112 | 0.037 |
| ff_hot | 0.110 | 0.037 |

M2's share is nearly nil (0.0 dB at `ss_rclow_hot` with M3's resistor shorted), so the remainder is M3's. At `ss_rclow_hot` the added noise figure with M3's resistor alone at other values, in the same run, was 0.168, 0.107, 0.073, 0.054, 0.021 and 0.010 dB for 21.7, 13.8, 9.5, 7.1, 2.8 and 1.4 ohm (poly at that corner's lower sheet, no fixed part).

Extracted core, before and after (`signoff sim signoff/selkie_lna.toml ac --corner ff_hot` and `signoff sim sweeps/crossings.toml ac --corner ss_rclow_hot`):

| Run | Gain (dB) | NF (dB) | S11 (dB) |
|---|---|---|---|
| ff_hot, before | 18.893 | 3.356 | -10.53 |
| ff_hot, after | 18.905 | 3.355 | -10.55 |
| ss_rclow_hot, before | 17.801 | 3.915 | -11.40 |
| ss_rclow_hot, after | 17.793 | 3.922 | -11.42 |

The bars add 5.8 fF of wiring capacitance to g2 (4.3 fF to vdd and 1.4 fF to d2), which costs 0.008 dB of gain and 0.008 dB of noise figure at `ss_rclow_hot`. With the gate resistance added, the noise figure at that crossing is about 3.96 dB, against the specification's 4.0 dB.

DRC and LVS of `lna_core` pass (`signoff run signoff/lna_core.toml --only drc,lvs`), and the replica via fault is still caught by LVS (`--only faults`).
