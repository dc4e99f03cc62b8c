kind = "models"

[[spec]]
name = "nf_lp"
figure = "noise_lp.nf_2g_db"
max = 5.5
unit = "dB"
about = "Noise figure, low-power mode, schematic"
