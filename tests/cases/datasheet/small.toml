# A small configuration for the datasheet tests: three corners, two of them hot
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
deck = "benches/ac.sp"

[[bench]]
name = "compress"
deck = "benches/compress.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "model"
command = "true"
cell = "lna_core"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12.0
unit = "dB"
about = "gain at 2.14 GHz"

[[spec]]
name = "p1db"
figure = "compress.p1db_dbm"
min = -20.0
unit = "dBm"
about = "input 1 dB compression at 1.95 GHz"

[[spec]]
name = "wake"
figure = "wake.wake_ns"
max = 1000.0
unit = "ns"
about = "enable edge to gain within 0.5 dB of settled"

[[spec]]
name = "model_p1db"
figure = "model.p1db_error_db"
min = -1.0
max = 1.0
unit = "dB"
about = "model input P1dB less the transistors' value"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench runs RTL, which no process corner bears on"
about = "failed checks of the logic bench"
