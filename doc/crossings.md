Made by `make crossings`: signoff sim sweeps/crossings.toml ac stability supply compress --corner ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot. The corners are defined in sweeps/crossings.toml, and a configured netlist is the extracted core.

Netlists: configured, schematic. A missed or unmeasured row shows in the second table.

| Row | Unit | ss_cold_1v9 | ff_hot_1v7 | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|
| gain | dB | 22.4 | 18.54 | 19.54 | 17.89 | 23.52 | 21.41 |
| nf | dB | 2.164 | 3.481 | 2.634 | 3.892 | 1.724 | 2.846 |
| s11 | dB | -12.46 | -10.46 | -12.23 | -11.48 | -12.18 | -10.55 |
| p1db | dBm | -15.57 | -13.2 | -14.02 | -12.11 | -16.81 | -14.83 |
| expansion | dB | 0.0055 | 0 | 0.116 | 0.1236 | 0 | 0 |
| idd | mA | 5.745 | 5.89 | 5.452 | 5.638 | 5.989 | 6.196 |
| stability_k |  | 68.79 | 86.39 | 101 | 119.1 | 46.64 | 59.02 |
| stability_b1 |  | 0.01997 | 0.01265 | 0.01265 | 0.01266 | 0.01994 | 0.01996 |
| p1db_stretch | dBm | -15.57 | -13.2 | -14.02 | -12.11 | -16.81 | -14.83 |
| nf_stretch | dB | 2.164 | 3.481 | 2.634 | 3.892 | 1.724 | 2.846 |
| standby | uA | 0.2043 | 0.3634 | 0.1715 | 0.1907 | 0.2638 | 0.5226 |

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.14 GHz, mixer gate over half the source EMF | at least 12 | 17.891 | dB | ss_rclow_hot | 17.891 | 23.519 | met |
| noise figure at 2.14 GHz from .noise | at most 4 | 3.8922 | dB | ss_rclow_hot | 1.7236 | 3.8922 | met |
| input reflection S11 at 2.14 GHz | at most -8 | -10.461 | dB | ff_hot_1v7 | -12.46 | -10.461 | met |
| input 1 dB compression at 1.95 GHz, six 40 ns power steps | at least -20 | -16.807 | dBm | ff_rchigh_cold | -16.807 | -12.111 | met |
| gain expansion below the 1 dB compression point | at most 0.5 | 0.1236 | dB | ss_rclow_hot | 0 | 0.1236 | met |
| enabled supply current at 1.8 V | at most 7.5 | 6.1956 | mA | ff_rchigh_hot | 5.4525 | 6.1956 | met on the schematic |
| least Rollett K from 0.1 to 10 GHz | at least 1 | 46.637 |  | ff_rchigh_cold | 46.637 | 119.06 | met |
| least B1 from 0.1 to 10 GHz | at least 0 | 0.012646 |  | ff_hot_1v7 | 0.012646 | 0.019965 | met |
| input 1 dB compression at 1.95 GHz, stretch | at least -16 | -16.807 | dBm | ff_rchigh_cold | -16.807 | -12.111 | missed (stretch) |
| noise figure at 2.14 GHz, stretch | at most 3 | 3.8922 | dB | ss_rclow_hot | 1.7236 | 3.8922 | missed (stretch) |
| power-down current from vdd and into the reference pin together, clk running at 26 MHz | at most 1 | 0.52256 | uA | ff_rchigh_hot | 0.17154 | 0.52256 | met on the schematic |

Made by `make crossings`: signoff sim sweeps/crossings.toml wake --corner ss_cold_1v9,ss_rclow_cold,ss_rclow_hot --at en_delay_ns=36.46, the wake-up with en 2 ns before a clock edge. A configured netlist is the extracted core, and the sequencer is simulated from the kit's cell netlists.

Netlists: schematic. A missed or unmeasured row shows in the second table.

| Row | Unit | ss_cold_1v9 en_delay_ns=36.46 | ss_rclow_cold en_delay_ns=36.46 | ss_rclow_hot en_delay_ns=36.46 |
|---|---|---|---|---|
| wake | ns | 157.1 | 157.5 | 157.5 |
| function_tt | dB | 22.48 | 19.64 | 17.98 |
| function | dB | 22.48 | 19.64 | 17.98 |
| wake_budget | ns | 157.1 | 157.5 | 157.5 |
| wake_budget_fast_phase | ns | 157.1 | 157.5 | 157.5 |
| rdy_after_settled | ns | 76.41 | 76.17 | 76.1 |
| rdy_after_settled_fast_phase | ns | 76.41 | 76.17 | 76.1 |

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enable edge to gain within 0.5 dB of settled, -40 dBm tone at 2.14 GHz | at most 1000 | 157.52 | ns | ss_rclow_cold en_delay_ns=36.46 | 157.05 | 157.52 | met on the schematic |
| whole-circuit settled transient gain, 2.14 GHz, typical corner | at least 12 | 17.982 | dB | ss_rclow_hot en_delay_ns=36.46 | 17.982 | 22.477 | met on the schematic |
| whole-circuit settled transient gain, 2.14 GHz | at least 12 | 17.982 | dB | ss_rclow_hot en_delay_ns=36.46 | 17.982 | 22.477 | met on the schematic |
| enable edge to gain within 0.5 dB of settled, en just after a clock edge (the slowest phase) | at most 200 | 157.52 | ns | ss_rclow_cold en_delay_ns=36.46 | 157.05 | 157.52 | met on the schematic |
| enable edge to gain within 0.5 dB of settled, en 2 ns before a clock edge | at most 200 | 157.52 | ns | ss_rclow_cold en_delay_ns=36.46 | 157.05 | 157.52 | met on the schematic |
| rdy edge less the moment the gain settled, at the slowest phase | at least 0, at most 100 | 76.406 | ns | ss_cold_1v9 en_delay_ns=36.46 | 76.095 | 76.406 | met on the schematic |
| rdy edge less the moment the gain settled, en 2 ns before a clock edge | at least 0, at most 100 | 76.406 | ns | ss_cold_1v9 en_delay_ns=36.46 | 76.095 | 76.406 | met on the schematic |
