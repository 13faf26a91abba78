# Balance of the output balun and its centre-tap bypass

The first balanced circuit put the centre-tap bypass in the mixer load, a 30 x 30 um MIM beside its bias feed, and met the balance rows with out_p 0.2 to 0.6 dB below out_n at the five corners. When the balun's primary went from 8.5 to 7 nH and its secondary from 11 to 13 nH (note "Balun primary and the balanced P1dB"), the same bypass left out_p up to 0.94 dB below out_n at ss, low resistance and capacitance, 1.7 V, 70 C, at 1.95 GHz, against the 1 dB row.

The cause is the interwinding capacitance. The primary's hot end lies beside out_p's end of the secondary, so 65 fF feed out_p from d2, while out_n's end faces the primary's cold end on vss. A hard AC ground at the centre tap leaves that feed in out_p alone. The bypass sets the common-mode impedance of the secondary, and a finite one shares the feed between both gates. The balance therefore depended on a part that belongs to the mixer.

Balance at tt with 7 and 13 nH against the bypass's side, from the balanced ac deck with the bypass as a parameter on the extracted core (runs not committed):

| Bypass side | Capacitance | out_p over out_n, 1.95 GHz | 2.14 GHz | Phase at 2.14 GHz |
|---|---|---|---|---|
| 15 um | 0.45 pF | +1.57 dB | +1.74 dB | 175.5 deg |
| 20 um | 0.8 pF | +0.39 dB | +0.57 dB | 176.8 deg |
| 25 um | 1.25 pF | -0.31 dB | -0.14 dB | 177.7 deg |
| 30 um | 1.8 pF | -0.75 dB | -0.58 dB | 178.3 deg |
| 40 um | 3.2 pF | -1.24 dB | -1.08 dB | 179.1 deg |
| 100 um | 20 pF | -1.84 dB | -1.68 dB | 180.1 deg |

Fix: the bypass is part of `lna_rf_bal`, 25 x 25 um from ct to vss, and the mixer load only feeds the bias through its 10 kohm. At the five corners and the six crossings the gates now lie within 0.46 dB and 176.4 to 179.3 degrees of each other (`make crossings-bal`). A 10% error in the MIM's capacitance moves the balance by about 0.1 dB.
