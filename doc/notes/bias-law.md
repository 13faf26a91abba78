# M1 bias law

M1's mirror leg (`lna_law`) makes the current into xmp0, about 100 uA at tt, rise with absolute temperature and fall with the res_high_po sheet resistance, so that stage 1's gain holds better over the corners. It is fed from the constant 50 uA reference at iref_int and needs no start-up. M3's leg (xmn2) stays constant.

## Cell

The reference diode xmn0 (10/2 um) drives a Widlar leg xmw of twenty such units whose source sits on a res_high_po resistor xrw. The leg carries

    I_W = n (kT/q) ln(20 I_ref / I_W) / R

which is 173 uA at tt, so the units run at 5.7 times less current density than the diode. A constant 75 uA (one reference unit xmnc into a PMOS diode xmpd of 2 x 20/1 um, copied 3:2 by xmpc) is taken back at the output, so xmp0 receives

    I_out = I_W - 1.5 I_ref = 98.9 uA at tt, 27 C

The resistor is 1% longer than for exactly 100 uA, for the supply budget at 70 C (below). The Widlar leg alone follows only part of T/R (its log share over the corners was 0.51 to 0.60 in the tenfold cell below). Subtracting a constant multiplies the leg's relative change by I_W / I_out = 1.74, which brings the output close to the whole of T/R at the extreme corners.

| Port | Net in lna_bias | Note |
|---|---|---|
| iref | iref (iref_int in the core) | the diode's drain and gate, also xmn2's gate |
| out | vp | sinks I_out from xmp0 |
| vdd | vdd | xmpd and xmpc |
| vss | vss | sources, bodies, resistor body |

The resistor is res_high_po because Rd1 is, so that both move together over the resistor corners and with temperature. It is 4 um wide because the heads' mismatch (6.3%/sqrt(w)) would otherwise dominate, and the subtraction multiplies any error of I_W by 1.74. The units are the 10/2 um reference unit, so xmn0 and xmn2 keep their old geometry and M3's leg mirrors exactly as before.

In power-down iref_int is clamped to vss, so xmn0, xmw and xmnc are off, and pc floats up to vdd with xmpc off. vp is clamped to vdd as before. No node of the cell needs a new clamp or precharge.

## On the extracted core

With the replica chain repaired and both drawn, `make crossings` gives the budgets over the five corners and the six crossings on the extracted core (table in `doc/crossings.md`): a gain span of 2.66 dB (19.28 dB at ss, low resistance, 70 C to 21.94 dB at ff, high resistance, -20 C), a noise figure with M2's and M3's gate resistance of at most 3.47 dB (ss_hot), P1dB of at least -14.81 dBm (ff_cold), expansion of at most 0.34 dB (ss, 1.9 V, -20 C) and S11 of at most -10.07 dB (ff, high resistance, 70 C, which misses its -10.4 dB budget; design note "Input match at the fast, high-resistance crossing with the bias law"). The supply draws 5.90 mA at tt and 6.99 mA at ff_hot, the worst at 70 C.

### Supply at 70 C

The supply budget at 70 C and the noise figure at ss_hot pull the law's strength in opposite directions, because more current at ff_hot is more gm at ss_hot. The attempts, each with the 70 C supply at ff_hot and the noise figure at ss_hot with M2's and M3's gate resistance:

| Design | Supply, ff_hot (mA) | Noise figure, ss_hot (dB) | Source |
|---|---|---|---|
| Law cell with the replica chain unrepaired | 7.131 | 2.99, without gate resistance | schematic |
| Law cell and repaired chain, cascodes at 1 um | 7.018 | 3.03 | schematic |
| As above, cascodes at 0.7 um, xmp1 at 490 um, R at 8.36 um | 7.028 | 3.447 | extracted |
| R at 8.52 um | 6.957 | 3.497 | extracted |
| R at 8.44 um, kept | 6.992 | 3.472 | extracted |

The schematic's noise figure at ss_hot is about 0.4 dB below the extracted one, so only the extracted rows compare. At 8.44 um the law delivers 98.5 uA at tt instead of 100 uA, and M1 draws 2.35 mA.

## Single-cell figures

`signoff sim sweeps/crossings.toml law --schematic --corner <all 11>` (the `law` bench, cell alone from an ideal 50 uA into a PMOS diode like xmp0), with the resistor at its kept 8.44 um. The ideal ratio is T/300.15 K times Rd1 at tt over Rd1 at the corner, from a resistor of Rd1's geometry in the same bench.

| Corner | I_out (uA) | Ratio | Ideal T/R | I_W (uA) |
|---|---|---|---|---|
| tt | 98.93 | 1.000 | 1.000 | 173.0 |
| ss_cold | 74.78 | 0.756 | 0.756 | 147.7 |
| ss_hot | 92.83 | 0.938 | 0.990 | 166.6 |
| ff_hot | 127.08 | 1.284 | 1.308 | 202.0 |
| ff_cold | 105.65 | 1.068 | 0.999 | 179.9 |
| ss_cold_1v9 | 74.56 | 0.754 | 0.756 | 148.6 |
| ff_hot_1v7 | 126.87 | 1.282 | 1.308 | 200.9 |
| ss_rclow_cold | 108.36 | 1.095 | 1.001 | 181.3 |
| ss_rclow_hot | 129.86 | 1.313 | 1.311 | 203.7 |
| ff_rchigh_cold | 72.19 | 0.730 | 0.755 | 146.4 |
| ff_rchigh_hot | 90.22 | 0.912 | 0.988 | 165.1 |

The cell follows T/R at the corners where temperature and resistance move together and errs where they oppose each other (ss_hot, ff_rchigh_hot, ff_cold, ss_rclow_cold), by up to 9%.

## RF figures

`signoff sim sweeps/crossings.toml ac compress supply --schematic --corner <all 11> -j 3`, schematic. The baseline is the branch's parent, with xmn1 (20/2 um) in place of the cell. Both carry the replica chain's own error (M1 runs -4.5% at ss_cold to +7.1% at ff_hot against its replica's ask), which is left to its own fix.

| Corner | Gain (dB) | NF (dB) | S11 (dB) | P1dB (dBm) | Expansion (dB) | Idd (mA) | M1 (mA) |
|---|---|---|---|---|---|---|---|
| tt | 20.25 (20.19) | 2.47 (2.49) | -11.64 (-11.60) | -10.93 (-10.80) | 0 (0) | 5.947 (5.778) | 2.408 (2.372) |
| ss_cold | 20.61 (21.72) | 2.28 (1.98) | -12.27 (-12.82) | -13.68 (-14.50) | 0 (0) | 5.017 (5.534) | 1.782 (2.273) |
| ss_hot | 19.94 (20.16) | 2.99 (2.92) | -11.88 (-11.97) | -11.64 (-12.13) | 0 (0) | 5.723 (5.735) | 2.284 (2.388) |
| ff_hot | 19.67 (18.70) | 2.67 (3.03) | -10.62 (-10.21) | -11.94 (-9.19) | 0 (0) | 7.131 (6.103) | 3.267 (2.561) |
| ff_cold | 21.13 (20.87) | 1.80 (1.86) | -11.21 (-11.11) | -13.05 (-12.36) | 0 (0) | 6.269 (5.903) | 2.625 (2.439) |
| ss_cold_1v9 | 20.87 (22.06) | 2.23 (1.92) | -12.29 (-12.88) | -10.34 (-12.33) | 0 (0) | 5.163 (5.744) | 1.796 (2.339) |
| ff_hot_1v7 | 19.28 (18.25) | 2.77 (3.16) | -10.62 (-10.15) | -12.81 (-10.09) | 0 (0) | 6.939 (5.888) | 3.204 (2.482) |
| ss_rclow_cold | 19.68 (19.19) | 2.21 (2.36) | -11.18 (-11.09) | -12.36 (-11.72) | 0 (0) | 5.928 (5.451) | 2.457 (2.187) |
| ss_rclow_hot | 18.91 (17.58) | 2.97 (3.49) | -10.73 (-10.45) | -11.51 (-8.66) | 0 (0.04) | 6.738 (5.637) | 3.036 (2.285) |
| ff_rchigh_cold | 22.15 (23.28) | 1.84 (1.57) | -12.24 (-13.06) | -12.11 (-15.87) | 0 (0) | 5.293 (5.987) | 1.891 (2.531) |
| ff_rchigh_hot | 20.78 (21.15) | 2.67 (2.55) | -11.41 (-11.64) | -11.99 (-12.69) | 0 (0) | 6.042 (6.194) | 2.443 (2.663) |

Baseline figures are in parentheses.

| Budget | With the cell | Baseline | Result |
|---|---|---|---|
| Gain span, at most 3 dB | 3.24 dB | 5.70 dB | misses by 0.24 dB |
| NF, at most 3.5 dB | 2.99 dB (ss_hot) | 3.49 dB (ss_rclow_hot) | met on the schematic |
| P1dB, at least -15 dBm | -13.68 dBm (ss_cold) | -15.87 dBm (ff_rchigh_cold) | met |
| Expansion, at most 0.5 dB | 0 dB | 0.04 dB | met |
| S11, no worse than -10.4 dB | -10.62 dB (ff_hot_1v7) | -10.15 dB | met, short of the -11 dB aim |
| Idd at tt, at most 6.0 mA | 5.947 mA | 5.778 mA | met |
| Idd at 70 C, at most 7.0 mA | 7.131 mA (ff_hot) | 6.194 mA | misses by 0.13 mA |
| Standby, at most 1 uA | 0.56 uA (ff_hot) | 0.50 uA | met |

At tt M1 now draws 2.408 mA against 2.372 mA, because xmn1 delivered 97 uA (its drain on vp sat 0.22 V below the diode's) where the cell delivers its nominal 100 uA. At ff_hot, where idd misses, M1 also carries the replica chain's +7.1%, about 0.23 mA.

The NF row is schematic. The extracted core gave 0.40 dB more than the schematic at ss_rclow_hot in the baseline (3.89 against 3.49 dB), and M2's and M3's gate resistance add about 0.04 dB, so about 3.4 dB is expected there once the cell is drawn, and ss_hot (2.99 dB here) should be checked on the extraction too.

### Why the gain span stays near 3 dB

The gain moves by only about half a dB for each dB of M1 current (0.43 dB/dB at ff_rchigh_cold and 0.55 dB/dB at ss_rclow_hot in the tenfold cell against the baseline). Near match the inductively degenerated input's transconductance goes as ωT/(ω(Rs + ωT Ls)), so raising gm also raises the real part of Zin and half of it is lost. Rd1 enters the gain directly. To hold gm1 times Rd1 through the input match, M1's current would have to go roughly as T/R^2 rather than T/R. A Widlar leg cannot exceed an exponent of one in R, and even the exact T/R law leaves the span near 3 dB. The remaining span is mostly the resistor corner (1.0 dB between res high and res low at equal temperature and process) and the temperature (0.7 to 1.5 dB between -20 C and 70 C).

## Wake

`signoff sim signoff/selkie_lna.toml wake --schematic --corner ss_cold,ff_cold,ss_hot -j 3`, schematic. The gate area on iref_int grows from 180 to 420 um^2, and the cell adds pc (100 um^2 of PMOS gate, 50 uA). Every figure matched the baseline (in parentheses) to 0.01 ns.

| Corner | wake_ns, slowest phase | wake_ns, fastest phase | rdy_after_settled_ns |
|---|---|---|---|
| ss_cold | 192.51 (192.51) | 157.05 (157.05) | 76.63 |
| ff_cold | 193.44 (193.44) | 157.98 (157.98) | 75.21 |
| ss_hot | 192.98 (192.98) | 157.52 (157.52) | 76.10 |

## Mismatch

`signoff sim signoff/selkie_lna.toml mismatch --schematic --corner tt -j 3`, 30 fixed-seed samples, schematic: sigma 2.87%, three sigma 8.74% against the 10% limit.

## Attempts

| Cell | Gain span | Worst NF | Idd tt / 70 C (mA) | Mismatch, 3 sigma | Kept |
|---|---|---|---|---|---|
| Widlar alone, ten 10/2 um units, R w=1 l=2.78 | 4.28 dB | 3.14 dB | 5.823 / 6.609 | 8.0% | no |
| Twenty units, 75 uA taken back by one 5/0.25 um finger on vb2, R w=1 l=1.24 | 3.14 dB | 2.95 dB | 5.902 / 7.023 | 15.1% | no |
| Twenty units, 75 uA from its own reference unit and PMOS mirror, R w=4 l=8.36 | 3.24 dB | 2.99 dB | 5.947 / 7.131 | 8.7% | yes |

Every row is from the same three commands as above (RF, mismatch), on the schematic.

1. Widlar alone, ten units, 100 uA. At N = 10 (current density ratio 5) the output moved 0.845 to 1.177 times its tt value, 0.51 to 0.60 of the T/R law in log terms. The RF figures met every budget but the gain span, which fell only from 5.70 to 4.28 dB. Hand runs of the same cell on the corner libraries showed that the unit matters little. At ss_rclow_hot and ff_rchigh_cold, 200/0.5 um units at N = 10 gave 1.164 and 0.856, 20/0.5 um units 1.157 and 0.867, and 10/2 um units 1.177 and 0.845. The reference unit was kept for xmn2's sake, because 200/0.5 um units moved xmn2 by -5.7% to +4.6% over the corners and 10/2 um units by -1.6% to +1.0%. Twenty 10/2 um units gave 1.203 and 0.830 there, worth about 0.2 dB of gain span.
2. Subtraction from vb2. A PMOS finger copying the M3 replica (xm3r) needs no extra leg, but a 5/0.25 um device mismatches by several percent and the 1 um resistor's heads add 2.7%, so three sigma reached 15.1%.
3. Subtraction from the cell's own mirror, as kept. The extra leg costs 50 uA at tt. The 4 um resistor follows the law slightly less than a 1 um one (1.311 and 0.731 at ss_rclow_hot and ff_rchigh_cold in hand runs of attempt 2, against 1.321 and 0.720).

Dynamic gmin stepping solved the operating point in some of the ac, compress, supply and wake runs (ss_hot, ff_hot, ff_rchigh_cold and the three wake corners). No run fell back to a transient operating point.
