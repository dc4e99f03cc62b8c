# limits in the form of signoff/lna.limits.toml
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "none"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12
unit = "dB"
about = "Gain, # not a comment"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_db"
max = 3.0                   # typical only
stretch = true
corners = ["tt"]

[[spec]]
name = "share"
figure = "noise.share_pct"
stretch = true

[[spec]]
name = "swing"
figure = "ac.swing_v"
at = {vdd = [1.08, 1.32]}
min = -3
max = 3
