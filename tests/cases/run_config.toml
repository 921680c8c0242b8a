# the rows of run_table.md, for the results tests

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

[[spec]]
name = "s11"
figure = "sparams.s11_max_db"
max = -7
unit = "dB"
about = "S11, worst from 3 to 10 GHz (transistors)"

[[spec]]
name = "s21_mismatch"
figure = "sparams.s21_min_db"
min = 13
unit = "dB"
samples = 3
about = "S21 worst from 3 to 10 GHz over 20 mismatch samples at every corner (transistors)"

[[spec]]
name = "rollett_k"
figure = "sparams.k_min"
min = 1
about = "Rollett K above 1, least from 100 MHz to 30 GHz (transistors)"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -22
unit = "dBm"
about = "IIP3 at 5.4 GHz from a two-tone run of the model, parameters from this corner's block simulations (model)"

[[spec]]
name = "model_agreement"
figure = "model.s21_error_db"
max = 1
unit = "dB"
about = "Magnitude of the model's S21 error against the transistors at 6 GHz (model and transistors)"

[[spec]]
name = "noise_figure_6ghz_stretch"
figure = "noise.nf_6ghz_db"
max = 4
unit = "dB"
stretch = true
about = "Noise figure at most 4 dB at 6 GHz (transistors)"
