# two corners, three benches and their rows, for the figure table's tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.4
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.3
temp = 85

[[bench]]
name = "sparams"
deck = "benches/sparams.sp"
post = "python3 -m bablna.post sparams"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "model"
command = "python3 -m bablna.model"
cell = "lna"

[[spec]]
name = "s21"
figure = "sparams.s21_min_db"
min = 13
unit = "dB"
about = "S21 into 50 ohm, worst from 3 to 10 GHz (transistors)"

[[spec]]
name = "s21_mismatch"
figure = "sparams.s21_min_db"
min = 13
unit = "dB"
samples = 2
corners = ["slow_hot"]
reason = "the corner with the least gain"
about = "S21 worst from 3 to 10 GHz over 2 mismatch samples (transistors)"

[[spec]]
name = "startup"
figure = "startup.settle_error_pct"
max = 2
unit = "%"
about = "Currents 200 ns after the supply ramp (transistors)"

[[spec]]
name = "startup_dc_block"
figure = "startup.settle_error_pct"
max = 2
unit = "%"
at = {cac = "22p"}
about = "The same behind a 22 pF DC block (transistors)"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -22
unit = "dBm"
about = "IIP3 at 5.4 GHz from the model (model)"
