# Stage 1 gate resistance, replica resistor and the stacked cascode

## Gate resistance of M1 and M2

The first core layout contacted each of M1's 96 gates at one end only, with one licon, because the kit's generator staggers the contacts of 0.15 um gates from top to bottom. That left about 7.2 ohm in series with g1, and the noise figure at ff_hot came within 0.11 dB of the specification's 4.0 dB.

Fix: every nfet row of stage 1 and of the M1 replica now has a poly bar at each end of its gates, level with the generator's heads. The bar joins gates 1 to nf-2 and carries two rows of licons, one on every gate and one further out, under li and met1 bars that merge with the row's gate ring. A gate next to a dummy whose tie lies at the same end has no licon of its own at that end, because its met1 would reach the tie, and the bar feeds it from its neighbour. The same geometry gives M1 and M2 1.98 ohm each, derived beside `xrg1` in `lna_rf`. That is within the 2.5 ohm budget in the parasitics table of the architecture. Metal between the ring and the bars is left out of the figure.

The M2 value feeds the schematic gate-noise run. With M2 and M3 drawn in, the noise figure rises by 0.118 dB at ff_hot (`signoff sim sweeps/crossings.toml gate_noise --schematic --corner ff_hot`), and by 0.116 dB with M2's old value, so M3 carries nearly all of it.

## Replica source resistor

The replica source resistor was `res_generic_po` 7.28 by 2.23 um, 14.9 ohm of body. Its 21 licons an end add about 7 ohm an end in silicon that the model does not see. It is now `sky130_fd_pr__res_generic_m1`, a 1 um met1 serpentine of five legs under the resistor marker, which Magic extracts as w=1 l=115.3 (area over width). The kit's model gives 14.88 ohm at 27 C, equal to the old poly value. Magic counts each of the eight bends as a whole square, where a bend conducts like about 0.56 of one, so silicon sits about 3% low. The model's 0.0195 um edge loss is lost because Magic writes w and l without units, which puts silicon about 2% high. The two nearly cancel.

Vias and narrow straps in the sr path act as heads too. Before, the right replica half reached the resistor through a 0.4 um met3 strap across the block (about 7.5 ohm) and two single via2 cuts (3.4 ohm each). Each half's source plate now drops on a wide met2 column with a via1 array onto a 3 um met1 bus below the NMOS ring, and the bus runs straight into the resistor's top leg. The bottom leg reaches vss on met1 up the ring's left side. The bus adds an estimated 0.7 ohm in series with the resistor (0.7 and 2.0 ohm of met1 to the two halves, each carrying half the current), which no simulation sees. The group 1 vss strap that crossed the bus now runs on met2.

Bias error with no mismatch, in percent (`signoff sim signoff/selkie_lna.toml mismatch --corner C --samples 0`, extracted):

| Corner | Poly resistor | Metal resistor | Rsr poly (ohm) | Rsr metal (ohm) |
|---|---|---|---|---|
| tt | -0.55 | -0.55 | 14.88 | 14.88 |
| ss_cold | -2.77 | -4.34 | 16.53 | 15.00 |
| ss_hot | -0.65 | +1.29 | 17.90 | 20.03 |
| ff_hot | +6.32 | +6.76 | 13.47 | 13.96 |
| ff_cold | +3.12 | +8.07 | 12.44 | 10.45 |

At tt with half and twice the DC resistance of Ls (`--at ls_rscale=0.5` and `2`) the error is +7.31% and -12.49%, the same before and after.

The spread over corners widens because met1 moves by 3.2e-3/K and by 15% between the resistor corners, while the lumped coil's series resistance is a fixed value. In silicon a metal Ls moves with the replica, so the metal resistor is the better match there, but the benches see the difference as bias error. The ff_cold figure also moves the wrong way for a smaller resistor, which points at the replica cascode near the edge of saturation rather than at the resistor alone.

## Extracted core after each step

Extracted core, ac bench (`signoff sim signoff/selkie_lna.toml ac --corner C`):

| Step | NF tt (dB) | NF ff_hot (dB) | Gain tt / ff_hot (dB) | S11 tt / ff_hot (dB) | M1 gate (ohm) |
|---|---|---|---|---|---|
| First layout | 3.324 | 3.893 | 21.47 / 19.63 | -25.4 / -59.8 | 7.20 |
| Gates contacted at both ends | 2.915 | 3.484 | 21.83 / 19.98 | -31.0 / -23.6 | 1.98 |
| Metal replica resistor | 2.913 | 3.477 | 21.83 / 19.99 | -30.9 / -23.7 | 1.98 |

Wiring capacitance on x1 in `build/extract/lna_core.spice`, in fF:

| To | First layout | Now |
|---|---|---|
| src | 99.7 | 99.4 |
| d1 | 99.5 | 99.2 |
| vcas | 20.1 | 23.5 |
| g1 | 19.1 | 22.5 |
| xr | 7.9 | 7.9 |

At the crossing `ss_rclow_hot` the noise figure is now 3.996 dB, from 4.20 dB (`signoff sim sweeps/crossings.toml ac --corner ss_rclow_hot`, extracted), which meets the specification's 4.0 dB with almost no margin.

DRC and LVS of `lna_core` pass after each step (`signoff run signoff/lna_core.toml --only drc,lvs`), and the replica via fault is caught by LVS (`--only faults`).

## Stacked cascode, not drawn yet

The x1 coupling stays, because M1 and M2 are still two rows joined on metal. Drawing them as one stacked device runs into three problems.

1. A finger with an uncontacted x1 diffusion between g1 and g2 makes one x1 island a finger pair, 96 separate nets. LVS merges parallel devices only, so the layout cannot match xm1 and xm2 on one x1 net unless the islands are joined.
2. The kit's nfet generator contacts every diffusion stripe, but its viasrc and viadrn settings choose which stripes get mcon and met1. One row in the stripe order src, x1, d1, x1, src with viasrc 100 and viadrn 0 leaves every x1 stripe with licon and li only. The x1 stripes can then be joined by a narrow met2 line along the row's centre, between src and d1 plates pulled back to leave room, with one mcon and via1 an x1 stripe. An estimate puts that at about 10 fF to each of src and d1 instead of 100.
3. The gate order g1, vcas, vcas, g1 puts both gate nets at both ends of the row, alternating pair by pair. Each end then needs bridges over pairs and a second routing level (g1 on met1, vcas through via1 on met2), and the src and d1 plates must leave at the row ends to clear a met2 vcas rail. Src stripes also pass under the d1 plate, so the src to d1 capacitance has to be checked.

The replica needs the same stacked row to stay matched, with one x1 stripe of the 25-finger half ending on a dummy tied to xr.
