# A small balanced configuration for the datasheet tests: the three corners of small.toml
kind = "models"
kit = "sky130"

[library]
cells = ["lna_core"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.7
temp = 70
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.9
temp = 70
res = "low"
cap = "low"

[[bench]]
name = "ac"
deck = "benches/balanced/ac.sp"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12.0
unit = "dB"
about = "gain at 2.14 GHz, differential"

[[spec]]
name = "amplitude_balance_2g14"
figure = "ac.imbalance_2g14_db"
min = -1.0
max = 1.0
unit = "dB"
about = "amplitude of out_p over out_n at 2.14 GHz"
