Made by `make crossings`: signoff sim sweeps/crossings.toml ac stability supply compress --corner ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot. The corners are defined in sweeps/crossings.toml, and a configured netlist is the extracted core.

Netlists: configured. A missed or unmeasured row shows in the second table.

| Row | Unit | ss_cold_1v9 | ff_hot_1v7 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|
| gain | dB | 22.3 | 18.46 | 19.47 | 17.79 | 23.43 | 21.3 |
| nf | dB | 2.182 | 3.505 | 2.647 | 3.922 | 1.736 | 2.87 |
| s11 | dB | -12.39 | -10.42 | -12.14 | -11.42 | -12.12 | -10.51 |
| p1db | dBm | -15.33 | -13.08 | -14.05 | -11.84 | -16.63 | -14.65 |
| expansion | dB | 0.0263 | 0 | 0.1583 | 0.1445 | 0 | 0 |
| idd | mA | 5.672 | 5.829 | 5.402 | 5.582 | 5.914 | 6.114 |
| stability_k |  | 69.37 | 86.75 | 99.03 | 118.1 | 46.95 | 59.45 |
| stability_b1 |  | 0.01997 | 0.01265 | 0.01265 | 0.01266 | 0.01994 | 0.01997 |
| p1db_stretch | dBm | -15.33 | -13.08 | -14.05 | -11.84 | -16.63 | -14.65 |
| nf_stretch | dB | 2.182 | 3.505 | 2.647 | 3.922 | 1.736 | 2.87 |

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.14 GHz, mixer gate over half the source EMF | at least 12 | 17.793 | dB | ss_rclow_hot | 17.793 | 23.433 | met |
| noise figure at 2.14 GHz from .noise | at most 4 | 3.9222 | dB | ss_rclow_hot | 1.7361 | 3.9222 | met |
| input reflection S11 at 2.14 GHz | at most -8 | -10.419 | dB | ff_hot_1v7 | -12.391 | -10.419 | met |
| input 1 dB compression at 1.95 GHz, six 40 ns power steps | at least -20 | -16.626 | dBm | ff_rchigh_cold | -16.626 | -11.838 | met |
| gain expansion below the 1 dB compression point | at most 0.5 | 0.1583 | dB | ss_rclow_cold | 0 | 0.1583 | met |
| enabled supply current at 1.8 V | at most 7.5 | 6.1139 | mA | ff_rchigh_hot | 5.4021 | 6.1139 | met |
| least Rollett K from 0.1 to 10 GHz | at least 1 | 46.949 |  | ff_rchigh_cold | 46.949 | 118.15 | met |
| least B1 from 0.1 to 10 GHz | at least 0 | 0.012647 |  | ss_rclow_cold | 0.012647 | 0.019967 | met |
| input 1 dB compression at 1.95 GHz, stretch | at least -16 | -16.626 | dBm | ff_rchigh_cold | -16.626 | -11.838 | missed (stretch) |
| noise figure at 2.14 GHz, stretch | at most 3 | 3.9222 | dB | ss_rclow_hot | 1.7361 | 3.9222 | missed (stretch) |
