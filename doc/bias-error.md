Made by `make bias-error`: signoff sim sweeps/crossings.toml mismatch --samples 0 --corner tt,ss_cold,ss_hot,ff_hot,ff_cold,ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot. M1's bias error in percent with no mismatch. The locked corners are defined in the locked limits and the crossings in sweeps/crossings.toml. A configured netlist is the extracted core.

| Run | ibias_error_pct |
|---|---|
| tt | -0.5974 |
| ss_cold | -4.487 |
| ss_hot | 0.1911 |
| ff_hot | 7.118 |
| ff_cold | 2.106 |
| ss_cold_1v9 | -2.059 |
| ff_hot_1v7 | 4.108 |
| ss_rclow_cold | -8.096 |
| ss_rclow_hot | -4.081 |
| ff_rchigh_cold | 5.961 |
| ff_rchigh_hot | 11.36 |

Made by `make bias-error`: signoff sim signoff/selkie_lna.toml mismatch --samples 0 --corner tt --at ls_rscale=0.5,1,2. M1's bias error in percent with no mismatch, with the series resistance of Ls at half, once and twice its value at 2.14 GHz. A configured netlist is the extracted core.

| Run | ibias_error_pct |
|---|---|
| tt_ls_rscale_0.5 | 5.543 |
| tt_ls_rscale_1.0 | -0.5974 |
| tt_ls_rscale_2.0 | -10.42 |
