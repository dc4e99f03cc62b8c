include = "signoff/lna.limits.toml"

[library]
cells = ["lna_core"]

[[spec]]
name = "gain_lp"
figure = "ac_lp.gain_min_db"
unit = "dB"
stretch = true
about = "Gain, low-power mode (reported)"

[[spec]]
name = "gain_hp_mismatch"
figure = "ac_hp.gain_min_db"
min = 12
unit = "dB"
samples = 2
corners = ["tt", "ss_hot"]
reason = "matching"
about = "Gain, high mode, every sample"

[[spec]]
name = "m1_supply_change"
figure = "bias.m1_change_pct"
at = {vdd = [1.08, 1.32]}
min = -3
max = 3
unit = "%"
about = "Change of M1's current at each end of the supply range"
