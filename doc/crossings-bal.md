Made by `make crossings-bal`: signoff sim sweeps/crossings_bal.toml ac stability supply compress gate_noise --corner tt,ss_cold,ss_hot,ff_hot,ff_cold,ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot, the balanced output at the five locked corners and the six crossings. The corners are those of the single-ended output, its rows those of signoff/selkie_lna_bal.toml, and a configured netlist is the extracted core.

Netlists: configured, schematic. A missed or unmeasured row shows in the second table.

| Row | Unit | tt | ss_cold | ss_hot | ff_hot | ff_cold | ss_cold_1v9 | ff_hot_1v7 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain | dB | 18.8 | 19.01 | 18.37 | 18.37 | 20.01 | 19.33 | 17.91 | 18.39 | 17.62 | 20.73 | 19.19 |
| nf | dB | 2.841 | 2.687 | 3.469 | 3.023 | 2.031 | 2.631 | 3.139 | 2.507 | 3.315 | 2.171 | 3.136 |
| s11 | dB | -10.3 | -10.36 | -10.63 | -9.995 | -10.34 | -10.28 | -10.01 | -11.4 | -11.49 | -9.437 | -9.221 |
| p1db | dBm | -11.89 | -11.86 | -11.59 | -12.82 | -14.82 | -11.1 | -13.09 | -12.53 | -11.89 | -13.78 | -12.39 |
| expansion | dB | 0 | 0 | 0 | 0 | 0 | 0.002 | 0 | 0 | 0 | 0 | 0 |
| idd | mA | 5.903 | 4.991 | 5.71 | 6.997 | 6.119 | 5.137 | 6.811 | 5.896 | 6.726 | 5.176 | 5.928 |
| stability_k |  | 132.4 | 149 | 156.6 | 115.5 | 99.37 | 139.2 | 123.1 | 158 | 167.3 | 92.62 | 105.7 |
| stability_b1 |  | 0.1778 | 0.178 | 0.178 | 0.1778 | 0.1776 | 0.1778 | 0.1779 | 0.1781 | 0.1781 | 0.1776 | 0.1777 |
| amplitude_balance_1g95 | dB | -0.3109 | -0.282 | -0.4152 | -0.3262 | -0.1774 | -0.2791 | -0.3583 | -0.2873 | -0.4562 | -0.1936 | -0.3118 |
| amplitude_balance_2g14 | dB | -0.1404 | -0.1175 | -0.2282 | -0.1468 | -0.02217 | -0.1226 | -0.171 | -0.1018 | -0.2451 | -0.05921 | -0.156 |
| phase_balance_1g95 | deg | 178.2 | 178.4 | 178.3 | 178 | 178.2 | 178.5 | 177.8 | 177.2 | 177 | 179.3 | 179.2 |
| phase_balance_2g14 | deg | 177.7 | 177.9 | 177.7 | 177.5 | 177.9 | 178 | 177.4 | 176.7 | 176.4 | 178.9 | 178.7 |
| nf_with_gate_resistance | dB | 2.875 | 2.72 | 3.508 | 3.058 | 2.058 | 2.665 | 3.175 | 2.536 | 3.348 | 2.202 | 3.178 |
| p1db_stretch | dBm | -11.89 | -11.86 | -11.59 | -12.82 | -14.82 | -11.1 | -13.09 | -12.53 | -11.89 | -13.78 | -12.39 |
| nf_stretch | dB | 2.841 | 2.687 | 3.469 | 3.023 | 2.031 | 2.631 | 3.139 | 2.507 | 3.315 | 2.171 | 3.136 |

Span of gain over these corners: 3.11 dB, from 17.62 at ss_rclow_hot to 20.73 at ff_rchigh_cold.

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.14 GHz, differential voltage between the mixer gates over half the source EMF | at least 12 | 17.624 | dB | ss_rclow_hot | 17.624 | 20.73 | met |
| noise figure at 2.14 GHz from .noise, differential output | at most 4 | 3.4687 | dB | ss_hot | 2.0313 | 3.4687 | met |
| input reflection S11 at 2.14 GHz | at most -8 | -9.2213 | dB | ff_rchigh_hot | -11.487 | -9.2213 | met |
| input 1 dB compression at 1.95 GHz, six 40 ns power steps, differential output | at least -20 | -14.824 | dBm | ff_cold | -14.824 | -11.099 | met |
| gain expansion below the 1 dB compression point | at most 0.5 | 0.002 | dB | ss_cold_1v9 | 0 | 0.002 | met |
| enabled supply current at 1.8 V | at most 7.5 | 6.997 | mA | ff_hot | 4.9908 | 6.997 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz, differential output port | at least 1 | 92.617 |  | ff_rchigh_cold | 92.617 | 167.29 | met |
| least B1 from 0.1 to 10 GHz, differential output port | at least 0 | 0.17757 |  | ff_rchigh_cold | 0.17757 | 0.17811 | met |
| amplitude of out_p over out_n at 1.95 GHz | at least -1, at most 1 | -0.45624 | dB | ss_rclow_hot | -0.45624 | -0.17742 | met |
| amplitude of out_p over out_n at 2.14 GHz | at least -1, at most 1 | -0.24513 | dB | ss_rclow_hot | -0.24513 | -0.022172 | met |
| phase of out_p against out_n at 1.95 GHz | at least 170, at most 190 | 177.01 | deg | ss_rclow_hot | 177.01 | 179.31 | met |
| phase of out_p against out_n at 2.14 GHz | at least 170, at most 190 | 176.42 | deg | ss_rclow_hot | 176.42 | 178.94 | met |
| noise figure at 2.14 GHz with M2's and M3's gate resistance drawn into the core | at most 4 | 3.5079 | dB | ss_hot | 2.0575 | 3.5079 | met |
| input 1 dB compression at 1.95 GHz, stretch | at least -16 | -14.824 | dBm | ff_cold | -14.824 | -11.099 | met (stretch) |
| noise figure at 2.14 GHz, stretch | at most 3 | 3.4687 | dB | ss_hot | 2.0313 | 3.4687 | missed (stretch) |
