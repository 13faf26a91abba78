Made by `make crossings`: signoff sim sweeps/crossings.toml ac stability supply compress gate_noise --corner tt,ss_cold,ss_hot,ff_hot,ff_cold,ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot, the five locked corners and the six crossings. The locked corners are defined in the locked limits and the crossings in sweeps/range_crossings.toml, and a configured netlist is the extracted core.

Netlists: configured, schematic. A missed or unmeasured row shows in the second table.

| Row | Unit | tt | ss_cold | ss_hot | ff_hot | ff_cold | ss_cold_1v9 | ff_hot_1v7 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain | dB | 20.39 | 20.69 | 20.13 | 19.81 | 21.18 | 20.95 | 19.41 | 19.97 | 19.28 | 21.94 | 20.71 |
| nf | dB | 2.808 | 2.658 | 3.432 | 2.985 | 2.007 | 2.606 | 3.097 | 2.477 | 3.276 | 2.148 | 3.101 |
| s11 | dB | -11.17 | -11.22 | -11.31 | -10.99 | -12.12 | -11.22 | -10.88 | -12.46 | -12.29 | -10.81 | -10.07 |
| p1db | dBm | -14.04 | -14.17 | -13.91 | -13.75 | -14.81 | -13.57 | -14.25 | -14.51 | -14.02 | -14.63 | -13.94 |
| expansion | dB | 0.1069 | 0.221 | 0.068 | 0 | 0.1138 | 0.3381 | 0 | 0.039 | 0 | 0.2585 | 0.0301 |
| idd | mA | 5.899 | 4.987 | 5.706 | 6.995 | 6.116 | 5.134 | 6.807 | 5.892 | 6.722 | 5.169 | 5.923 |
| stability_k |  | 80.71 | 87.51 | 91.58 | 73.61 | 63.46 | 82.04 | 78.41 | 98.31 | 103.7 | 56.36 | 64.13 |
| stability_b1 |  | 0.016 | 0.01997 | 0.01999 | 0.01265 | 0.01263 | 0.01997 | 0.01265 | 0.01265 | 0.01266 | 0.01994 | 0.01997 |
| p1db_stretch | dBm | -14.04 | -14.17 | -13.91 | -13.75 | -14.81 | -13.57 | -14.25 | -14.51 | -14.02 | -14.63 | -13.94 |
| nf_stretch | dB | 2.808 | 2.658 | 3.432 | 2.985 | 2.007 | 2.606 | 3.097 | 2.477 | 3.276 | 2.148 | 3.101 |
| standby | uA | 0.2166 | 0.1779 | 0.1917 | 0.5754 | 0.273 | 0.204 | 0.3885 | 0.1611 | 0.1888 | 0.2605 | 0.5613 |
| nf_with_gate_resistance | dB | 2.844 | 2.692 | 3.472 | 3.022 | 2.034 | 2.64 | 3.135 | 2.506 | 3.31 | 2.18 | 3.144 |
| p1db_budget | dBm | -14.04 | -14.17 | -13.91 | -13.75 | -14.81 | -13.57 | -14.25 | -14.51 | -14.02 | -14.63 | -13.94 |
| s11_budget | dB | -11.17 | -11.22 | -11.31 | -10.99 | -12.12 | -11.22 | -10.88 | -12.46 | -12.29 | -10.81 | -10.07 |
| s11_aim | dB | -11.17 | -11.22 | -11.31 | -10.99 | -12.12 | -11.22 | -10.88 | -12.46 | -12.29 | -10.81 | -10.07 |
| idd_budget | mA | 5.899 | 4.987 | 5.706 | 6.995 | 6.116 | 5.134 | 6.807 | 5.892 | 6.722 | 5.169 | 5.923 |
| idd_budget_hot | mA | 5.899 | 4.987 | 5.706 | 6.995 | 6.116 | 5.134 | 6.807 | 5.892 | 6.722 | 5.169 | 5.923 |

Span of gain over these corners: 2.66 dB, from 19.28 at ss_rclow_hot to 21.94 at ff_rchigh_cold.

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.14 GHz, mixer gate over half the source EMF | at least 12 | 19.284 | dB | ss_rclow_hot | 19.284 | 21.94 | met |
| noise figure at 2.14 GHz from .noise | at most 4 | 3.4316 | dB | ss_hot | 2.007 | 3.4316 | met |
| input reflection S11 at 2.14 GHz | at most -8 | -10.068 | dB | ff_rchigh_hot | -12.455 | -10.068 | met |
| input 1 dB compression at 1.95 GHz, six 40 ns power steps | at least -20 | -14.812 | dBm | ff_cold | -14.812 | -13.567 | met |
| gain expansion below the 1 dB compression point | at most 0.5 | 0.3381 | dB | ss_cold_1v9 | 0 | 0.3381 | met |
| enabled supply current at 1.8 V | at most 7.5 | 6.9949 | mA | ff_hot | 4.987 | 6.9949 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz | at least 1 | 56.356 |  | ff_rchigh_cold | 56.356 | 103.66 | met |
| least B1 from 0.1 to 10 GHz | at least 0 | 0.012629 |  | ff_cold | 0.012629 | 0.019987 | met |
| input 1 dB compression at 1.95 GHz, stretch | at least -16 | -14.812 | dBm | ff_cold | -14.812 | -13.567 | met (stretch) |
| noise figure at 2.14 GHz, stretch | at most 3 | 3.4316 | dB | ss_hot | 2.007 | 3.4316 | missed (stretch) |
| power-down current from vdd and into the reference pin together, clk running at 26 MHz | at most 1 | 0.57539 | uA | ff_hot | 0.16114 | 0.57539 | met on the schematic |
| noise figure at 2.14 GHz with M2's and M3's gate resistance drawn into the core | at most 3.5 | 3.4716 | dB | ss_hot | 2.0343 | 3.4716 | met |
| input 1 dB compression at 1.95 GHz, the budget over the range | at least -15 | -14.812 | dBm | ff_cold | -14.812 | -13.567 | met |
| input reflection at 2.14 GHz, no worse than before the bias law | at most -10.4 | -10.068 | dB | ff_rchigh_hot | -12.455 | -10.068 | missed |
| input reflection at 2.14 GHz, the aim | at most -11 | -10.068 | dB | ff_rchigh_hot | -12.455 | -10.068 | missed (stretch) |
| enabled supply current, the bias law's legs included | at most 6 | 6.9949 | mA | ff_hot | 4.987 | 6.9949 | missed on the schematic |
| enabled supply current at 70 C, the bias law's legs included | at most 7 | 6.9949 | mA | ff_hot | 4.987 | 6.9949 | met on the schematic |

Made by `make crossings`: signoff sim sweeps/crossings.toml wake --corner ss_cold_1v9,ss_rclow_cold,ss_rclow_hot --at en_delay_ns=36.46, the wake-up with en 2 ns before a clock edge. A configured netlist is the extracted core, and the sequencer is simulated from the kit's cell netlists.

Netlists: schematic. A missed or unmeasured row shows in the second table.

| Row | Unit | ss_cold_1v9 en_delay_ns=36.46 | ss_rclow_cold en_delay_ns=36.46 | ss_rclow_hot en_delay_ns=36.46 |
|---|---|---|---|---|
| wake | ns | 157.1 | 157.5 | 157.5 |
| function_tt | dB | 21.02 | 20.06 | 19.37 |
| function | dB | 21.02 | 20.06 | 19.37 |
| wake_budget | ns | 157.1 | 157.5 | 157.5 |
| wake_budget_fast_phase | ns | 157.1 | 157.5 | 157.5 |
| rdy_after_settled | ns | 76.41 | 76.17 | 76.1 |
| rdy_after_settled_fast_phase | ns | 76.41 | 76.17 | 76.1 |

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enable edge to gain within 0.5 dB of settled, -40 dBm tone at 2.14 GHz | at most 1000 | 157.52 | ns | ss_rclow_cold en_delay_ns=36.46 | 157.05 | 157.52 | met on the schematic |
| whole-circuit settled transient gain, 2.14 GHz, typical corner | at least 12 | 19.37 | dB | ss_rclow_hot en_delay_ns=36.46 | 19.37 | 21.016 | met on the schematic |
| whole-circuit settled transient gain, 2.14 GHz | at least 12 | 19.37 | dB | ss_rclow_hot en_delay_ns=36.46 | 19.37 | 21.016 | met on the schematic |
| enable edge to gain within 0.5 dB of settled, en just after a clock edge (the slowest phase) | at most 200 | 157.52 | ns | ss_rclow_cold en_delay_ns=36.46 | 157.05 | 157.52 | met on the schematic |
| enable edge to gain within 0.5 dB of settled, en 2 ns before a clock edge | at most 200 | 157.52 | ns | ss_rclow_cold en_delay_ns=36.46 | 157.05 | 157.52 | met on the schematic |
| rdy edge less the moment the gain settled, at the slowest phase | at least 0, at most 100 | 76.406 | ns | ss_cold_1v9 en_delay_ns=36.46 | 76.095 | 76.406 | met on the schematic |
| rdy edge less the moment the gain settled, en 2 ns before a clock edge | at least 0, at most 100 | 76.406 | ns | ss_cold_1v9 en_delay_ns=36.46 | 76.095 | 76.406 | met on the schematic |
