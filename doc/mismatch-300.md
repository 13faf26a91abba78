Made by `make mismatch-300`: signoff sim signoff/selkie_lna.toml mismatch --corner tt --samples 300. A configured netlist is the extracted core.

Netlists: configured. A missed or unmeasured row shows in the second table.

| Row | Unit | tt, 3sigma of 300 samples |
|---|---|---|
| bias_mismatch | % | -6.315 / 5.005 |

Each row against its limit, as signoff printed it:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-device bias current against nominal, three sigma, before trim | at least -10, at most 10 | -6.3147 | % | tt, 3sigma of 300 samples | -6.3147 | 5.0051 | met |
