# Replica cascode bias

M1's current is copied from the replica pair M1r and M2r, drawn at 1:3.84 of M1 and M2. The replica's cascode M2r used to have its drain on vb1 (0.67 to 0.79 V over the corners), while M2 has its drain on d1, about 50 mV below vdd. Through DIBL in the 0.15 um cascodes, x1 sat 32 to 94 mV above xr, and M1 at that higher drain voltage drew more than four times M1r. The 1:3.84 ratio took out that excess at typical only, so the chain ran from -2.0% (ss_cold) to +7.3% (ff_hot) against the law generator's output.

We now take M2r's drain off vb1 onto its own node vdr, fed by a cascoded PMOS mirror, and drive vb1 from vdr through a source follower that runs on its own current. The error at the five locked corners is within 2.8%, on the schematic.

## The chain

| Device | Size | Nets (d g s b) | Role |
|---|---|---|---|
| xmp0 | pfet_01v8 80/1, 2 fingers | ap0 vp vdd vdd | mirror diode, gate on vp |
| xmp1 | pfet_01v8 490.08/1, 12 units of four 10.21 um fingers | ap1 vp vdd vdd | mirror output, 6.13 times xmp0 |
| xmp0c | pfet_01v8 224/0.7, 8 fingers of 28 um | vp vp ap0 vdd | cascode of the diode, diode-connected |
| xmp1c | pfet_01v8 1372.08/0.7, 48 fingers of 28.585 um | vdr vp ap1 vdd | cascode of the output |
| xm2r | nfet_01v8 120/0.15, 24 fingers | vdr vcas xr vss | replica cascode |
| xm1r | nfet_01v8 125/0.15, 25 fingers | xr vb1 sr vss | replica of M1 |
| xmf | nfet_01v8_lvt 80/0.15, 20 fingers of 4 um | vdd vdr vb1 vss | follower, vdr down to vb1 |
| xmn3 | nfet_01v8 2/2 | vb1 iref vss vss | follower bias, 10 uA from the reference |
| xcbyp | cap_mim_m3_1 25 x 25 um | vdr, vb1 | bypass across the follower |
| xmcvdr | nfet_01v8 1/0.15 (enable cell) | vdr off vss vss | clamps vdr in power-down |

Both PMOS cascodes have their gates on vp, so ap1 follows ap0 within 0.5 to 2.5 mV and xmp1 sees xmp0's drain voltage however high vdr goes. This puts xmp0 and xmp1 70 to 100 mV into triode, which does not matter while their drains match. The output's compliance is now xmp1c's. The follower sits between vdr and vb1, so vdr runs 0.37 V (ff_hot) to 0.62 V (ss_cold) above vb1 and M2r's drain is 0.24 to 0.81 V below d1 instead of about 1 V. A standard nfet_01v8 follower shifts about 0.8 V and runs xmp1c out of saturation at ss_cold, so xmf is a low-threshold device. Its 10 uA comes from vdd and goes to vss through xmn3, and never passes through the replica.

M1r stays at 25 fingers of 5 um. xmp1's fingers are 10.21 um instead of 10 um, 2.1% above six, which centres the error over the corners. The cascodes were first drawn at 1 um and shortened to 0.7 um for the wake (design note "Cascode length and the wake at ss_cold"), which cost 0.4% of PMOS mirror error and moved xmp1 from 40.67 to 40.84 um a unit. The replica ratio can move only in whole fingers (4% a finger), so the fine step is made in the PMOS mirror, whose 40 um fingers sit well inside their model bin.

## Error without mismatch

With the bias law and the drawn chain, `make bias-error` gives M1 against 24 times the law generator's own output on the extracted core (the `mismatch` bench, whose copy of the law cell carries the core's reference current): -0.60% at tt, -2.34% at ss_cold, +1.81% at ss_hot, +2.50% at ff_hot and -2.55% at ff_cold. At the crossings it reads -1.34% (ss, 1.9 V, -20 C), +0.96% (ff, 1.7 V, 70 C), -6.63% and -2.85% (ss, low resistance, -20 and 70 C), and +1.98% and +7.28% (ff, high resistance, -20 and 70 C). The 3% holds at the five corners, where the `bias_systematic` row judges it in every sign-off run, and the crossings are outside it because the met1 replica resistor follows the metal corner and temperature while the lumped coil does not.

The tables below are the schematic runs made while the chain was designed, with the old xmn1 in place of the law cell.

The figure is M1's current over 24 times xmn1's drain current, less one, in percent, so the NMOS mirror (which the bias-law cell replaces) is left out. It comes from the replica bench, `signoff sim sweeps/crossings.toml replica --schematic --corner tt,ss_cold,ss_hot,ff_hot,ff_cold,ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot`. The previous column is the same figure for the previous circuit, from the first version of that bench.

| Corner | Previous (%) | Now (%) | PMOS mirror against 6.1 (%) | M1 against 4 times M1r (%) | M1 (mA) |
|---|---|---|---|---|---|
| tt | +0.57 | -0.61 | -0.60 | -1.65 | 2.339 |
| ss_cold | -2.01 | -2.22 | -1.18 | -2.68 | 2.260 |
| ss_hot | +1.72 | +1.95 | -0.78 | +1.07 | 2.387 |
| ff_hot | +7.30 | +2.75 | -0.27 | +1.35 | 2.448 |
| ff_cold | +3.10 | -2.38 | -0.47 | -3.53 | 2.304 |
| ss_cold_1v9 | -1.04 | -1.35 | -0.71 | -2.28 | 2.327 |
| ff_hot_1v7 | +5.52 | +1.35 | -0.49 | +0.19 | 2.377 |
| ss_rclow_cold | -5.75 | -5.99 | -1.16 | -6.45 | 2.173 |
| ss_rclow_hot | -2.67 | -2.49 | -0.77 | -3.35 | 2.283 |
| ff_rchigh_cold | +7.04 | +1.72 | -0.47 | +0.53 | 2.401 |
| ff_rchigh_hot | +11.60 | +7.12 | -0.28 | +5.66 | 2.552 |

The law moves the chain's current, so the bench was also run with the reference at 0.85 and 1.2 times (`--at law=0.85,1.2`), and on a scratch copy with xmn1 drawn at 17 um and 24 um, which moves the law's output alone.

| Corner | law 0.85 (%) | law 1.2 (%) | xmn1 17 um, 83 uA (%) | xmn1 24 um, 118 uA (%) |
|---|---|---|---|---|
| tt | -0.46 | -0.78 | -0.50 | -0.74 |
| ss_cold | -2.11 | -2.40 | -2.14 | -2.35 |
| ss_hot | +1.63 | +2.35 | +1.59 | +2.40 |
| ff_hot | +3.14 | +2.31 | +3.05 | +2.41 |
| ff_cold | -1.81 | -3.05 | -1.86 | -3.00 |

What is left is mostly the metal replica resistor. rsr moves by 3.2e-3/K and with the metal corner, while the lumped coil's resistance is fixed, and the cold, low-resistance corners (ff_cold, and ss_rclow_cold at the crossings) read low while the hot, high-resistance ones read high. With an ideal 11.43 ohm resistor in rsr's place and an ideal mirror, the five corners close to a spread of 1.7% at 0.8 V of shift, so the rest of the spread is that resistor. The crossings that set the transistor corner against the passive corner miss by up to 4.1% (ff_rchigh_hot +7.12%, ss_rclow_cold -5.99%).

At ss_cold with 1.2 times the law current, xmp1c keeps 66 mV of Vsd above its Vdsat (70 mV with xmn1 at 24 um). vp is 20 mV lower than before at ss_cold (0.41 V), because the cascoded diode needs a little more Vsg.

## Other figures after the change

All on the schematic.

| Figure | Before | After | Run |
|---|---|---|---|
| Wake, slowest phase (ns) | 193.4 (ff_cold) | 192.5, 193.4, 193.0 (ss_cold, ff_cold, ss_hot) | `signoff sim signoff/selkie_lna.toml wake --schematic --corner ss_cold,ff_cold,ss_hot` |
| Wake, fastest phase (ns) | | 157.1, 158.0, 157.5 | same run |
| Supply current (mA) | 5.778 (tt), 6.103 (ff_hot) | 5.759 (tt), 6.001 (ff_hot) | `signoff sim signoff/selkie_lna.toml supply --schematic --corner tt,ss_hot,ff_hot,ss_cold,ff_cold` |
| Standby (uA) | 0.498 (ff_hot) | 0.614 (ff_hot) | same run |
| Noise figure (dB) | 2.4905, 2.9165, 3.0322 | 2.5109, 2.9172, 3.1116 | `signoff sim signoff/selkie_lna.toml ac --schematic --corner tt,ss_hot,ff_hot` |
| Gain at ff_hot (dB) | 18.70 | 18.50 | same run |
| vb1 overshoot on a 1% step into vdr (%) | | 0.01 to 1.1 over the 11 corners | replica bench |

The noise figure rises at ff_hot because M1 no longer draws the 7% extra that the old error gave it. The previous circuit with its reference scaled so that M1 draws the new current (2.447 mA at ff_hot, on a scratch copy) reads 3.1297 dB at ff_hot and 2.5147 dB at tt, slightly worse than the new circuit at the same current. Standby rises by 0.12 uA at ff_hot, from the leakage of the new devices at 70 C. With the follower's drain on vsw the rise was 0.07 uA, but the operating point at tt then needed gmin stepping, so the drain stays on vdd.

Every operating point converges without the transient fallback. The replica and mismatch benches need dynamic gmin stepping at the cold fast corners (ff_cold, ss_rclow_cold, ff_rchigh_cold). The wake bench needed it before the change as well.

## Attempts

Attempts 1 to 6 are on the schematic with the operating point, checked against the bench at tt (the two agree to 0.01% once ngspice runs with the same start-up file as signoff). Their figures are against 48 times the reference, which includes the NMOS mirror.

1. vcas from an ideal source, 0.9 to 1.4 V (then 1.34 to 1.44 V from the diode stack). The spread over the five corners is smallest near 1.1 V, from -2.76% (ss_cold) to +5.49% (ff_hot). Lowering vcas brings M2r out of triode, but M2r's drain stays 1 V below M2's, so the DIBL gap stays 25 to 65 mV and ff_hot stays out of budget. Lowering vcas alone cannot meet 3%.
2. M2r's drain and xmp1's drain moved to a new node y, with vb1 held an ideal 0.2 to 0.6 V below y. At 0.4 V the five corners read -5.39% to -0.76% at vcas 1.1 V, a spread of 4.6%, and the 1:3.84 ratio now over-corrects by about 3%. With the ratio put back (an offset of +3.1%) the corners would read -2.3% to +2.3%. Above about 0.5 V xmp1 runs out of headroom at ss_cold (0.3 V of Vsd at 0.6 V of shift).
3. The same shift made by a resistor divider from y to vss with vb1 at its tap, and the offset made by a resistor in xmp0's source (about 1.15% for each 10 ohm). With 5 uA in the divider, 0.45 V of shift and 50 ohm in xmp0's source, the corners read -0.94% to +3.60%, and about 39 ohm should centre them near +/-2.3% (estimated from that slope, not run). The divider's current comes out of the replica and varies with the poly corner, so a larger divider current widens the spread (40 uA gave 5.9%).
4. Both cascodes at L = 0.25 um, with M1r at 1:4 (24 fingers) to centre it. The DIBL gap shrinks and the five corners read -2.53% (ff_cold) to +2.84% (ss_hot), within budget, but the noise figure rises from 3.08 to 3.62 dB at ff_hot and from 3.55 to 3.87 dB at the slow low-resistance crossing. Not kept.
5. With the metal replica resistor and Ls at 0.85 nH in place (five corners -4.49% to +7.12%), M2r's drain on y and a level shift of about 0.33 V from a 6.6 kohm res_high_po carrying 50 uA that a third NMOS mirror leg sinks from vb1. The spread falls to 8.0% (-14.95% to -6.95%, with the sink's 8% taken from the replica). Not kept.
6. As 5, with a 0.45 V shift from a 5 uA divider (res_high_po 90 and 140 kohm) and the vcas diodes widened to 200 um so that vcas falls to 1.19 to 1.32 V. The five corners read -8.81% to -1.59%, a spread of 7.2%. Split by stage, the NMOS mirror errs -0.27% to -2.59%, the PMOS mirror -1.05% to -3.14% (xmp1's drain now on y, higher than vb1), and M1 against four times M1r -3.22% (ff_cold) to +1.06% (ss_hot). Not kept.

Attempts 7 on are against 24 times xmn1's current, from the replica bench on a scratch copy of the bias cell, on the schematic.

7. vdr with an ideal shift to vb1 (a voltage source and a unity buffer), xmp1 plain. The PMOS mirror alone errs -0.3% to -1.6% at 0.2 V and -1.7% (ff_hot) to -3.9% (ss_cold) at 0.6 V, because xmp1's Vsd falls as vdr rises. The spread cannot close without a cascode on xmp1.
8. As 7 with the PMOS cascodes (gates on vp) added. At 0.4 V of ideal shift the corners read -3.16% (ff_cold) to +0.93% (ss_hot), a spread of 4.1%, and the PMOS mirror errs under 0.5%. Cascodes of 80/0.5 um left 1.5% to 2.3% of PMOS error, since a short cascode cannot hold ap1 on ap0. The vcas diodes at 40, 100 and 200 um changed the error by under 0.1% (in a run made while M1r sat in the wrong bin, see 12).
9. As 8 with ideal 11.43 ohm in rsr's place and an ideal copy of xmp0's current into vdr. The corners converge as the shift rises (spread 2.7% at 0.6 V, 1.7% at 0.8 V, 0.9% at 1.0 V), which shows that the spread left in 8 is the metal resistor's temperature and corner terms.
10. A low-threshold cascode (pfet_01v8_lvt) keeps xmp0 and xmp1 in saturation, but xmp1c then runs 0.23 V out of saturation at ss_cold with 0.61 V of shift. Not kept.
11. Followers: a standard nfet_01v8 (10/0.5 um, 20 uA) shifts 0.76 to 0.86 V, which runs xmp1 out of saturation at ss_cold. A low-threshold follower of 80/0.15 um at 10 uA shifts 0.37 to 0.62 V. Without the PMOS cascodes it leaves a spread of 6.9% (-6.58% at ss_cold to +0.36% at ff_hot). A follower at a higher current density (12/0.15 um, or 30 uA) shifts more, narrows the spread by 0.15% at most and leaves xmp1c only 37 mV at ss_cold. The follower's shift is largest cold, the wrong way for rsr's temperature term, so it costs about 0.8% of spread against an ideal uniform shift.
12. M1r written with a computed finger count (w/5 fingers of a parameter w) read 3.5% low. The 5 um finger of M1 and M1r lies exactly on the edge between two model bins, and a finger a rounding error narrower takes the lower bin. This polluted the first runs of 7 to 11, which were repeated with M1r drawn as 125/25 again. The follower's fingers are 4 um to keep it off that edge.

## Layout

The core now carries the whole chain. The met2 strap up the outer side of each M1r gate ring stays on vb1, and the M2r drain plates of both halves are joined on vdr by a met4 bar over the block, just above vb1's bar. vdr has a spine column of its own, which takes it down to the clamp xmcvdr (in group 1, beside xmcvb1) and up to the follower group.

The cascodes sit left of the bias cell in a well of their own, in two rows of four-finger units ordered D B B B A B B B D like the mirror rows in the bias cell (A is xmp0c, B is xmp1c). Both have 1 um gates, and their fingers are 40 um (xmp0c) and 40.67 um (xmp1c), the same 1.7% step as between xmp0 and xmp1, so the two cascodes run at one current density. The bias cell brings ap0, ap1 and vp out at its left edge, and met3 risers beside the cascode well carry them across. The follower xmf and its bias xmn3 share a tap ring between the bias cell and the spine, under the bypass xcbyp. xcbyp's met4 strip on the right (its bottom plate) takes vb1 to the spine, and xmn3's gate comes up from the bias cell's iref_int pin on met3.

xmp1's fingers are drawn at 10.17 um, because 10.1667 um is off the 5 nm grid. It comes out at 488.16 um (+0.03%) and xmp1c at 1952.16 um, well inside LVS's 1%. The core's outline grows from 317.6 x 135.0 um to 385.0 x 135.0 um.

The figures above are schematic only.
