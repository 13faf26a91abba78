| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2.14 GHz | at least 12 | 18.2 | dB | ff_hot | 18.2 | 19.5 | met |
| input 1 dB compression at 1.95 GHz | at least -20 | -15.6 | dBm | ss_hot | -15.6 | -12.1 | met |
| enable edge to gain within 0.5 dB of settled | at most 1000 | 346.7 | ns | tt | 345.8 | 346.7 | met on the schematic |
| model input P1dB less the transistors' value | at least -1, at most 1 | -0.31 | dB | ss_hot | -0.31 | 0.12 | met |
| failed checks of the logic bench | at most 0 |  |  |  |  |  | not measured |
