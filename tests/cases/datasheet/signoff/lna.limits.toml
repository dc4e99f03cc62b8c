kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain_hp"
figure = "ac_hp.gain_min_db"
min = 12
unit = "dB"
about = "Gain, high mode"

[[spec]]
name = "nf_hp"
figure = "noise_hp.nf_2g_db"
max = 4.0
unit = "dB"
about = "Noise figure, high mode"

[[spec]]
name = "ripple"
figure = "ripple.gain_max_db"
max = -20
unit = "dB"
samples = 2
corners = ["tt", "ss_cold"]
about = "Supply ripple gain, both modes, every sample"

[[spec]]
name = "model_gain"
figure = "model.gain_err_db"
max = 1.0
unit = "dB"
about = "Model against the transistors, |gain difference|"
