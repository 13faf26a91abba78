Made by `make crossings`: signoff sim sweeps/crossings.toml ac stability supply compress --corner ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot. The corners are defined in sweeps/crossings.toml, and a configured netlist is the extracted core.

Netlists: configured. A missed or unmeasured row shows in the second table.

| Row | Unit | ss_cold_1v9 | ff_hot_1v7 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|
| gain | dB | 21.52 | 17.72 | 18.55 | 16.86 | 23.09 | 20.73 |
| nf | dB | 2.261 | 3.757 | 2.849 | 4.205 | 1.789 | 2.985 |
| s11 | dB | -18.46 | -14.48 | -18.04 | -16.45 | -17.43 | -14.27 |
| p1db | dBm | -15.4 | -12.68 | -13.09 | -10.98 | -18.08 | -15.36 |
| expansion | dB | 0 | 0 | 0 | 0 | 0 | 0 |
| idd | mA | 5.714 | 5.812 | 5.432 | 5.572 | 5.949 | 6.084 |
| stability_k |  | 110.3 | 109.3 | 145.7 | 169.2 | 67.36 | 83.68 |
| stability_b1 |  | 0.01997 | 0.01265 | 0.01265 | 0.01266 | 0.01994 | 0.01997 |
| p1db_stretch | dBm | -15.4 | -12.68 | -13.09 | -10.98 | -18.08 | -15.36 |
| nf_stretch | dB | 2.261 | 3.757 | 2.849 | 4.205 | 1.789 | 2.985 |

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.14 GHz, mixer gate over half the source EMF | at least 12 | 16.862 | dB | ss_rclow_hot | 16.862 | 23.089 | met |
| noise figure at 2.14 GHz from .noise | at most 4 | 4.2047 | dB | ss_rclow_hot | 1.7892 | 4.2047 | missed |
| input reflection S11 at 2.14 GHz | at most -8 | -14.272 | dB | ff_rchigh_hot | -18.464 | -14.272 | met |
| input 1 dB compression at 1.95 GHz, six 40 ns power steps | at least -20 | -18.084 | dBm | ff_rchigh_cold | -18.084 | -10.979 | met |
| gain expansion below the 1 dB compression point | at most 0.5 | 0 | dB | ss_cold_1v9 | 0 | 0 | met |
| enabled supply current at 1.8 V | at most 7.5 | 6.0839 | mA | ff_rchigh_hot | 5.432 | 6.0839 | met |
| least Rollett K from 0.1 to 10 GHz | at least 1 | 67.364 |  | ff_rchigh_cold | 67.364 | 169.24 | met |
| least B1 from 0.1 to 10 GHz | at least 0 | 0.012647 |  | ss_rclow_cold | 0.012647 | 0.019969 | met |
| input 1 dB compression at 1.95 GHz, stretch | at least -16 | -18.084 | dBm | ff_rchigh_cold | -18.084 | -10.979 | missed (stretch) |
| noise figure at 2.14 GHz, stretch | at most 3 | 4.2047 | dB | ss_rclow_hot | 1.7892 | 4.2047 | missed (stretch) |
