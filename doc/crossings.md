Made by `make crossings`: signoff sim sweeps/crossings.toml ac stability supply compress gate_noise --corner tt,ss_cold,ss_hot,ff_hot,ff_cold,ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot, the five locked corners and the six crossings. The locked corners are defined in the locked limits and the crossings in sweeps/crossings.toml, and a configured netlist is the extracted core.

Netlists: configured, schematic. A missed or unmeasured row shows in the second table.

| Row | Unit | tt | ss_cold | ss_hot | ff_hot | ff_cold | ss_cold_1v9 | ff_hot_1v7 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain | dB | 20.44 | 20.75 | 20.19 | 19.84 | 21.22 | 21.01 | 19.45 | 20.01 | 19.33 | 22 | 20.76 |
| nf | dB | 2.791 | 2.636 | 3.407 | 2.971 | 1.996 | 2.584 | 3.083 | 2.463 | 3.259 | 2.131 | 3.08 |
| s11 | dB | -11.21 | -11.25 | -11.35 | -11.02 | -12.16 | -11.26 | -10.9 | -12.49 | -12.32 | -10.84 | -10.09 |
| p1db | dBm | -14.1 | -14.25 | -14 | -13.79 | -14.85 | -13.67 | -14.28 | -14.56 | -14.07 | -14.72 | -14.01 |
| expansion | dB | 0.0991 | 0.2058 | 0.0576 | 0 | 0.1081 | 0.323 | 0 | 0.0323 | 0 | 0.2438 | 0.0228 |
| idd | mA | 5.93 | 5.014 | 5.738 | 7.028 | 6.147 | 5.161 | 6.84 | 5.922 | 6.757 | 5.197 | 5.957 |
| stability_k |  | 80.27 | 86.93 | 91.01 | 73.26 | 63.14 | 81.49 | 78.04 | 97.79 | 103.1 | 56.01 | 63.77 |
| stability_b1 |  | 0.016 | 0.01997 | 0.01999 | 0.01265 | 0.01263 | 0.01997 | 0.01265 | 0.01265 | 0.01266 | 0.01994 | 0.01997 |
| p1db_stretch | dBm | -14.1 | -14.25 | -14 | -13.79 | -14.85 | -13.67 | -14.28 | -14.56 | -14.07 | -14.72 | -14.01 |
| nf_stretch | dB | 2.791 | 2.636 | 3.407 | 2.971 | 1.996 | 2.584 | 3.083 | 2.463 | 3.259 | 2.131 | 3.08 |
| standby | uA | 0.217 | 0.1652 | 0.1917 | 0.5665 | 0.268 | 0.2001 | 0.392 | 0.1617 | 0.1859 | 0.261 | 0.5615 |
| nf_with_gate_resistance | dB | 2.825 | 2.67 | 3.447 | 3.008 | 2.023 | 2.618 | 3.12 | 2.492 | 3.293 | 2.163 | 3.123 |
| p1db_budget | dBm | -14.1 | -14.25 | -14 | -13.79 | -14.85 | -13.67 | -14.28 | -14.56 | -14.07 | -14.72 | -14.01 |
| s11_budget | dB | -11.21 | -11.25 | -11.35 | -11.02 | -12.16 | -11.26 | -10.9 | -12.49 | -12.32 | -10.84 | -10.09 |
| s11_aim | dB | -11.21 | -11.25 | -11.35 | -11.02 | -12.16 | -11.26 | -10.9 | -12.49 | -12.32 | -10.84 | -10.09 |
| idd_budget | mA | 5.93 | 5.014 | 5.738 | 7.028 | 6.147 | 5.161 | 6.84 | 5.922 | 6.757 | 5.197 | 5.957 |
| idd_budget_hot | mA | 5.93 | 5.014 | 5.738 | 7.028 | 6.147 | 5.161 | 6.84 | 5.922 | 6.757 | 5.197 | 5.957 |

Span of gain over these corners: 2.67 dB, from 19.33 at ss_rclow_hot to 22 at ff_rchigh_cold.

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.14 GHz, mixer gate over half the source EMF | at least 12 | 19.325 | dB | ss_rclow_hot | 19.325 | 21.996 | met |
| noise figure at 2.14 GHz from .noise | at most 4 | 3.4072 | dB | ss_hot | 1.9962 | 3.4072 | met |
| input reflection S11 at 2.14 GHz | at most -8 | -10.091 | dB | ff_rchigh_hot | -12.492 | -10.091 | met |
| input 1 dB compression at 1.95 GHz, six 40 ns power steps | at least -20 | -14.851 | dBm | ff_cold | -14.851 | -13.673 | met |
| gain expansion below the 1 dB compression point | at most 0.5 | 0.323 | dB | ss_cold_1v9 | 0 | 0.323 | met |
| enabled supply current at 1.8 V | at most 7.5 | 7.0283 | mA | ff_hot | 5.0139 | 7.0283 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz | at least 1 | 56.011 |  | ff_rchigh_cold | 56.011 | 103.12 | met |
| least B1 from 0.1 to 10 GHz | at least 0 | 0.012629 |  | ff_cold | 0.012629 | 0.019987 | met |
| input 1 dB compression at 1.95 GHz, stretch | at least -16 | -14.851 | dBm | ff_cold | -14.851 | -13.673 | met (stretch) |
| noise figure at 2.14 GHz, stretch | at most 3 | 3.4072 | dB | ss_hot | 1.9962 | 3.4072 | missed (stretch) |
| power-down current from vdd and into the reference pin together, clk running at 26 MHz | at most 1 | 0.56651 | uA | ff_hot | 0.16167 | 0.56651 | met on the schematic |
| noise figure at 2.14 GHz with M2's and M3's gate resistance drawn into the core | at most 3.5 | 3.4469 | dB | ss_hot | 2.0233 | 3.4469 | met |
| input 1 dB compression at 1.95 GHz, the budget over the range | at least -15 | -14.851 | dBm | ff_cold | -14.851 | -13.673 | met |
| input reflection at 2.14 GHz, no worse than before the bias law | at most -10.4 | -10.091 | dB | ff_rchigh_hot | -12.492 | -10.091 | missed |
| input reflection at 2.14 GHz, the aim | at most -11 | -10.091 | dB | ff_rchigh_hot | -12.492 | -10.091 | missed (stretch) |
| enabled supply current, the bias law's legs included | at most 6 | 7.0283 | mA | ff_hot | 5.0139 | 7.0283 | missed on the schematic |
| enabled supply current at 70 C, the bias law's legs included | at most 7 | 7.0283 | mA | ff_hot | 5.0139 | 7.0283 | missed on the schematic |

Made by `make crossings`: signoff sim sweeps/crossings.toml wake --corner ss_cold_1v9,ss_rclow_cold,ss_rclow_hot --at en_delay_ns=36.46, the wake-up with en 2 ns before a clock edge. A configured netlist is the extracted core, and the sequencer is simulated from the kit's cell netlists.

Netlists: schematic. A missed or unmeasured row shows in the second table.

| Row | Unit | ss_cold_1v9 en_delay_ns=36.46 | ss_rclow_cold en_delay_ns=36.46 | ss_rclow_hot en_delay_ns=36.46 |
|---|---|---|---|---|
| wake | ns | 157.1 | 157.5 | 157.5 |
| function_tt | dB | 21.08 | 20.1 | 19.41 |
| function | dB | 21.08 | 20.1 | 19.41 |
| wake_budget | ns | 157.1 | 157.5 | 157.5 |
| wake_budget_fast_phase | ns | 157.1 | 157.5 | 157.5 |
| rdy_after_settled | ns | 76.41 | 76.17 | 76.1 |
| rdy_after_settled_fast_phase | ns | 76.41 | 76.17 | 76.1 |

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enable edge to gain within 0.5 dB of settled, -40 dBm tone at 2.14 GHz | at most 1000 | 157.52 | ns | ss_rclow_cold en_delay_ns=36.46 | 157.05 | 157.52 | met on the schematic |
| whole-circuit settled transient gain, 2.14 GHz, typical corner | at least 12 | 19.411 | dB | ss_rclow_hot en_delay_ns=36.46 | 19.411 | 21.08 | met on the schematic |
| whole-circuit settled transient gain, 2.14 GHz | at least 12 | 19.411 | dB | ss_rclow_hot en_delay_ns=36.46 | 19.411 | 21.08 | met on the schematic |
| enable edge to gain within 0.5 dB of settled, en just after a clock edge (the slowest phase) | at most 200 | 157.52 | ns | ss_rclow_cold en_delay_ns=36.46 | 157.05 | 157.52 | met on the schematic |
| enable edge to gain within 0.5 dB of settled, en 2 ns before a clock edge | at most 200 | 157.52 | ns | ss_rclow_cold en_delay_ns=36.46 | 157.05 | 157.52 | met on the schematic |
| rdy edge less the moment the gain settled, at the slowest phase | at least 0, at most 100 | 76.406 | ns | ss_cold_1v9 en_delay_ns=36.46 | 76.095 | 76.406 | met on the schematic |
| rdy edge less the moment the gain settled, en 2 ns before a clock edge | at least 0, at most 100 | 76.406 | ns | ss_cold_1v9 en_delay_ns=36.46 | 76.095 | 76.406 | met on the schematic |
