# Damped supply decoupling

The core carries its own decoupling across vdd and vss, in `lna_decap`: twelve 30 x 30 um MIM units (21.8 pF) in series with a kit poly resistor of 8.0 ohm. The benches join the IP's vdd and vss to the board through bonds of 1 nH and 0.3 nH, so the capacitor sees a 1.3 nH loop and resonates with it near 0.9 GHz. The resistor sits near the loop's characteristic impedance, sqrt(1.3 nH / 21.8 pF) = 7.7 ohm, which damps that resonance to a Q near 1.

The array is drawn to the right of the bypass caps, with its bottom plates on vss and its top plates on the resistor. The generator joins each column's top plates, and each column's bottom-plate strips, on met4 but leaves the columns apart, so a met4 bar above the array joins the top plates and one below joins the strips.

## Why the capacitor needs its resistor

Without decoupling, the supply current of stage 2 and the return of stage 1's load share the bonds. The stability bench then reads K below 1 at three corners and B1 below 0 at the slow corners, and the wake bench at tt no longer settles. A plain capacitor is worse, because it forms a lossless tank with the bonds.

## Damping resistor and its heads

The kit model of `res_generic_po` holds the body alone (48.2 ohm/sq at typical), and the extraction simulates that body. The drawn resistor is 24 um wide and 4 um long, with 70 licons at each end, and at 152 ohm a licon each head adds about 2.2 ohm. So the benches see 8.0 ohm and silicon has about 12.3 ohm. Both lie well inside the range where K holds: with ideal elements beside the extracted core (21.8 pF), K at the worst corner is 60 at 4 ohm, 31 at 8 ohm, 21 at 12 ohm and 16.6 at 16 ohm, so the heads do not matter for stability.

A larger resistor gives a little more gain and a little less noise, because the supply loop then feeds back more. At ff_hot the noise figure reads 4.31 dB with 4 ohm, 4.24 dB with 8 ohm and 4.17 dB with 12 ohm, against 4.26 dB with a 1 nF capacitor and no resistor, which stands for an ideal supply at RF.

## Results

Extracted core, `signoff sim signoff/selkie_lna.toml stability --corner X` and `ac compress --corner tt,ff_hot`.

| Corner | K min | B1 min |
|---|---|---|
| tt | 32.9 | 0.0160 |
| ss_cold | 27.9 | 0.0200 |
| ss_hot | 31.8 | 0.0200 |
| ff_hot | 38.7 | 0.0126 |
| ff_cold | 34.4 | 0.0126 |

| Figure | No decoupling | Ideal supply at RF | Damped decoupling |
|---|---|---|---|
| Gain at tt (dB) | 21.47 | 18.61 | 18.99 |
| NF at tt (dB) | 3.32 | 3.61 | 3.60 |
| S11 at tt (dB) | -25.4 | -19.5 | -18.5 |
| Gain at ff_hot (dB) | 19.63 | 17.11 | 17.37 |
| NF at ff_hot (dB) | 3.89 | 4.26 | 4.26 |
| S11 at ff_hot (dB) | -59.8 | -17.6 | -16.5 |
| P1dB at tt (dBm) | -15.44 | | -12.82 |
| P1dB at ff_hot (dBm) | -14.42 | | -11.45 |

The figures without decoupling are not a baseline to hold. With K below 1 the supply loop regenerates, which lifts the gain by almost 3 dB and lowers the noise figure by 0.3 to 0.4 dB. Against the ideal supply the damped decoupling is 0.26 to 0.38 dB better in gain and equal in noise. Note that the noise figure at ff_hot then stands above the specification's 4.0 dB, with or without the decoupling, once the supply loop is stable.

## Attempts

| Attempt | Run | K min (corner) | Other |
|---|---|---|---|
| No decoupling, bonds in the benches | stability, extracted, five corners | 0.65 (ss_cold); 0.88 at tt | B1 -0.0085 at ss_cold, -0.0017 at ss_hot |
| Plain 20 pF, ideal, beside the extracted core | stability, five corners | -23.0 (ff_cold) | -11.0 at tt |
| 20 pF with 2 to 16 ohm, ideal, beside the extracted core | stability, tt and ss_cold | 16.6 at 16 ohm (ss_cold) | 62 at 2 ohm |
| 10 to 40 pF undamped beside a damped 20 to 80 pF branch | stability at ss_cold, ac at tt | -109 with 40 pF undamped | gain 18.1 to 18.5 dB, no better than one damped branch |
| Drawn, 21.8 pF with 4.0 ohm of body (24 x 2 um) | stability, extracted, five corners | 54.1 (ss_cold) | gain 18.47 dB and NF 3.65 dB at tt, 16.90 dB and 4.32 dB at ff_hot |
| Drawn, 21.8 pF with 8.0 ohm of body (24 x 4 um) | stability, extracted, five corners | 27.9 (ss_cold) | the tables above |
