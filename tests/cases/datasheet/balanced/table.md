| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.14 GHz, differential | at least 12 | 18.37 | dB | ss_hot | 18.37 | 18.8 | met |
| amplitude of out_p over out_n at 2.14 GHz | at least -1, at most 1 | -0.23 | dB | ss_hot | -0.23 | -0.14 | met |
