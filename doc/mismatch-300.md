Made by `make mismatch-300`: signoff sim signoff/selkie_lna.toml mismatch --corner tt --samples 300. A configured netlist is the extracted core.

Netlists: configured. A missed or unmeasured row shows in the second table.

| Row | Unit | tt, 3sigma of 300 samples | tt |
|---|---|---|---|
| bias_mismatch | % | -7.498 / 4.434 | no value |
| bias_systematic | % | no value | -0.5576 |

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-device bias current against nominal, three sigma, before trim | at least -10, at most 10 | -7.498 | % | tt, 3sigma of 300 samples | -7.498 | 4.4337 | met |
| M1's current against the law generator's own output times the designed 24, no mismatch | at least -3, at most 3 | -0.55757 | % | tt | -0.55757 | -0.55757 | met |
