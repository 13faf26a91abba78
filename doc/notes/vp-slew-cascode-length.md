# Cascode length and the wake at ss_cold

With the bias law and the repaired replica chain together, the schematic's wake at ss_cold with `en` 2 ns before a clock edge took 221.5 ns against the 200 ns budget (`signoff sim signoff/selkie_lna.toml wake --schematic --corner ss_cold`). Each change alone had passed.

The slow node was vp. In power-down it is clamped to vdd, and at wake-up the law's output must pull it down to about 0.43 V. The PMOS cascodes xmp0c and xmp1c, drawn at 1 um with their gates on vp, brought the gate area on vp from 560 to 2840 um^2, and at ss_cold the law delivers only 75 uA. vp reached its settled value about 190 ns after the enable edge, and xmp1 fed the replica nothing until then.

We shortened both cascodes to 0.7 um at the same W/L (xmp0c 224/0.7, xmp1c 1372/0.7), which halves their gate area. The short cascode holds ap1 less well on ap0, so the PMOS mirror's own error grew by about 0.4% and xmp1 was widened from 488 to 490 um to re-centre M1. At 0.5 um the error over the five corners spread to -3.2 to +2.1%.

| Cascode length | Wake, ss_cold, fastest phase | M1 against 24 times the law, five corners |
|---|---|---|
| 1 um | 221.5 ns | -2.64 to +2.27% |
| 0.7 um, xmp1 488 um | 157.05 ns | -2.93 to +2.09% |
| 0.7 um, xmp1 490 um | 157.98 ns (ff_cold), slowest of four corners | -2.55 to +2.50% |
| 0.5 um, xmp1 488 um | 157.05 ns | -3.20 to +2.05% |

Figures from the schematic, by `signoff sim signoff/selkie_lna.toml wake --schematic` and `signoff sim sweeps/crossings.toml replica --schematic`.
