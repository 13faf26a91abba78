# Damped supply decoupling

The core carries its own decoupling across vdd and vss, in `lna_decap`. It has two parts stacked on the same twelve 30 x 30 um sites:

| Part | Devices | Value | Between |
|---|---|---|---|
| Undamped | twelve `cap_mim_m3_1` (met3 bottom plate) | 21.8 pF | vdd and vss |
| Damped | twelve `cap_mim_m3_2` (met4 bottom plate) in series with `res_generic_po` 24 x 4 um | 21.8 pF, 8.0 ohm | vdd and vss |

The benches join the IP's vdd and vss to the board through bonds of 1 nH and 0.3 nH, so the decoupling sees a 1.3 nH loop. On its own, a capacitor forms a lossless tank with that loop (near 0.9 GHz for 21.8 pF). The damped branch holds the resistor near the loop's characteristic impedance, sqrt(1.3 nH / 21.8 pF) = 7.7 ohm, across that resonance. Its capacitance equals the undamped one, which keeps the tank's Q low. The undamped part gives the supply a low impedance for fast edges, which the resistor alone cannot.

## Layout

The sites lie to the right of the bypass caps, as one 3 x 4 array of met4 caps with the met3 caps drawn as single units under them (the kit's met3 array has a smaller pitch). Bottom plates of the met3 caps are vss, joined on met3 between the columns. The met4 caps have their bottom plates on vdd and their top plates on the resistor.

The met3 units are mirrored and sit 0.2 um left of their met4 partners. The generator always brings a met3 cap's bottom plate up to a met4 strip on one side. Unmirrored, that strip lay inside the met4 bottom plate above and shorted vss to vdd (LVS found it). Mirrored at the same place, it stood 1.16 um from the capm2 edge, below Magic's 1.34 um (cap2m.11).

A met4 wire straight onto a met4 bottom plate also fails cap2m.11, since Magic counts any met4 that is not part of the cap as unrelated. So vdd reaches the met4 caps through their own met5 strips, which a bar below the array joins, fed from a met4 riser beside the array. A met5 bar above the array joins the top plates, because the generator joins each column's plates and strips but leaves the columns apart. Both bars stand a met5 space (1.6 um) clear of the other net's ends.

## Damping resistor and its heads

The kit model of `res_generic_po` holds the body alone (48.2 ohm/sq at typical), and the extraction simulates that body, so the benches see 8.0 ohm. At 152 ohm a licon, its 70 licons an end add about 2.2 ohm each, so silicon has about 12.3 ohm. This does not matter for stability. On the extracted core with the resistor drawn at 4, 12.3 and 16 ohm, K stays at least 97 at ss_cold and 70 at ff_cold.

## Results

Extracted core. Stability from `signoff sim signoff/selkie_lna.toml stability --corner X`, and at the crossings from `signoff sim sweeps/crossings.toml stability --corner X`.

| Corner | K min | B1 min |
|---|---|---|
| tt | 116 | 0.0160 |
| ss_cold | 106 | 0.0200 |
| ss_hot | 131 | 0.0200 |
| ff_hot | 118 | 0.0126 |
| ff_cold | 88 | 0.0126 |
| ss_cold_1v9 | 101 | 0.0200 |
| ff_hot_1v7 | 126 | 0.0126 |
| ss_rclow_cold | 134 | 0.0126 |
| ss_rclow_hot | 167 | 0.0127 |
| ff_rchigh_cold | 69 | 0.0199 |
| ff_rchigh_hot | 91 | 0.0200 |

The ac and compress benches at tt and ff_hot (`signoff sim signoff/selkie_lna.toml ac compress --corner tt,ff_hot`):

| Figure | No decoupling | Ideal supply at RF | Damped only | Damped and undamped |
|---|---|---|---|---|
| Gain at tt (dB) | 21.47 | 18.61 | 18.99 | 18.33 |
| NF at tt (dB) | 3.32 | 3.61 | 3.60 | 3.65 |
| S11 at tt (dB) | -25.4 | -19.5 | -18.5 | -18.5 |
| Gain at ff_hot (dB) | 19.63 | 17.11 | 17.37 | 16.85 |
| NF at ff_hot (dB) | 3.89 | 4.26 | 4.26 | 4.31 |
| S11 at ff_hot (dB) | -59.8 | -17.6 | -16.5 | -16.8 |
| P1dB at tt (dBm) | -15.44 | | -12.82 | -12.31 |
| P1dB at ff_hot (dBm) | -14.42 | | -11.45 | -10.90 |

"Ideal supply at RF" is 1 nF across vdd and vss with no resistor, beside the extracted core. The figures without decoupling are not a baseline to hold. With K below 1 the supply loop regenerates, which lifts the gain by almost 3 dB and lowers the noise figure by 0.3 to 0.4 dB. Against the ideal supply the final decoupling costs 0.3 dB of gain and 0.04 to 0.05 dB of noise figure. Note that the noise figure at ff_hot stands above the specification's 4.0 dB with any supply that is stable (4.26 dB with the ideal one), and at the crossings it reads 4.48 dB (ff_hot_1v7) and 4.94 dB (ss_rclow_hot).

## Wake bench

Once the loop was stable, the settled gain at tt no longer rang, but each edge of the 26 MHz clock put a one-period step of up to +0.91 and -0.74 dB on the per-period gain, so no window of 200 ns stayed within 0.5 dB. The sequencer's switching current returns through the same bonds, and with only the damped branch the supply has about 8 ohm at those frequencies. Beside the extracted core, an undamped capacitor across vdd and vss brought the steps down as follows (`wake` at tt, steps after 420 ns):

| Undamped capacitance | Steps (dB) |
|---|---|
| none | -0.74 / +0.91 |
| 6 pF | -0.58 / +0.82 |
| 10 pF | -0.41 / +0.67 |
| 20 pF | -0.22 / +0.40 |

A damping resistor of 4 ohm without the undamped part gave -0.48 / +0.65 dB. The drawn stack gives 21.8 pF of undamped capacitance without extra area. With it the wake bench at tt (`signoff sim signoff/selkie_lna.toml wake --corner tt`, extracted core) reads a wake time of 346.7 ns, a settled gain of 18.35 dB with a drift of -0.0006 dB, and a gain error of -0.079 dB at `rdy`. The clock steps are -0.19 / +0.35 dB after 420 ns and within 0.20 dB over the last 200 ns.

## Attempts

| Attempt | Run | K min (corner) | Other |
|---|---|---|---|
| No decoupling, bonds in the benches | stability, extracted, five corners | 0.65 (ss_cold); 0.88 at tt | B1 -0.0085 at ss_cold, -0.0017 at ss_hot; wake rings |
| Plain 20 pF, ideal, beside the extracted core | stability, five corners | -23.0 (ff_cold) | -11.0 at tt |
| 20 pF with 2 to 16 ohm, ideal, beside the extracted core | stability, tt and ss_cold | 16.6 at 16 ohm (ss_cold) | 62 at 2 ohm |
| 10 to 40 pF undamped beside a damped 20 to 80 pF branch with 1 to 8 ohm, ideal | stability at ss_cold, ac at tt | -109 with 40 pF undamped on 20 pF and 1 ohm; 99 with 20 pF on 20 pF and 8 ohm | gain 18.1 to 18.5 dB |
| Drawn, 21.8 pF with 4.0 ohm of body | stability, extracted, five corners | 54.1 (ss_cold) | gain 18.47 dB and NF 3.65 dB at tt, 16.90 dB and 4.32 dB at ff_hot |
| Drawn, 21.8 pF with 8.0 ohm of body | stability, extracted, five corners | 27.9 (ss_cold) | wake at tt fails on the clock steps |
| Drawn, stacked: 21.8 pF undamped under 21.8 pF with 8.0 ohm | stability, extracted, five corners and crossings | 69 (ff_rchigh_cold), 88 (ff_cold) | the tables above |
