Made by `make bias-error`: signoff sim sweeps/crossings.toml mismatch --samples 0 --corner tt,ss_cold,ss_hot,ff_hot,ff_cold,ss_cold_1v9,ff_hot_1v7,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot. M1's bias error in percent with no mismatch. The locked corners are defined in the locked limits and the crossings in sweeps/crossings.toml. A configured netlist is the extracted core.

| Run | ibias_error_pct |
|---|---|
| tt | -0.5499 |
| ss_cold | -2.772 |
| ss_hot | -0.6472 |
| ff_hot | 6.316 |
| ff_cold | 3.123 |
| ss_cold_1v9 | -0.2924 |
| ff_hot_1v7 | 3.378 |
| ss_rclow_cold | -6.823 |
| ss_rclow_hot | -4.489 |
| ff_rchigh_cold | 7.434 |
| ff_rchigh_hot | 10.09 |

Made by `make bias-error`: signoff sim signoff/selkie_lna.toml mismatch --samples 0 --corner tt --at ls_rscale=0.5,1,2. M1's bias error in percent with no mismatch, with the series resistance of Ls at half, once and twice its value at 2.14 GHz. A configured netlist is the extracted core.

| Run | ibias_error_pct |
|---|---|
| tt_ls_rscale_0.5 | 7.31 |
| tt_ls_rscale_1.0 | -0.5499 |
| tt_ls_rscale_2.0 | -12.49 |
