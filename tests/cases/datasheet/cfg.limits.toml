# A made-up specification for tests/test_datasheet.py, included by cfg.toml:
# two corners, five rows.
kind = "models"
kit = "ihp-sg13g2"

# hot: the first corner.
[[corner]]
name = "hot"
process = "ff"
vdd = 1.425
temp = 85
params = { vlogic = 1.08 }

# cold: the second corner.
[[corner]]
name = "cold"
process = "ss"
vdd = 1.575
temp = 0
params = { vlogic = 1.32 }

[[spec]]
name = "s21_high"
figure = "sp.s21_db"
min = 6
unit = "dB"
about = "S21 at 245 GHz, high range"
at = { range_high = 1, lb_scale = 1.0 }

[[spec]]
name = "k_high"
figure = "sp.k_min"
min = 1.0
about = "least Rollett K, high range"
at = { range_high = 1, lb_scale = [1.0, 1.4] }

[[spec]]
name = "ring_high"
figure = "kick.ring_ratio"
max = 0.1
about = "kick ring ratio, high range"
at = { range_high = 1, lb_scale = [1.0, 1.4] }

[[spec]]
name = "nf_high"
figure = "sp.nf_db"
max = 15
unit = "dB"
about = "noise figure at 245 GHz, high range"
at = { range_high = 1, lb_scale = 1.0 }

[[spec]]
name = "power_high"
figure = "power.p_mw"
max = 60
unit = "mW"
about = "supply power, high range"
corners = ["hot"]
reason = "a row at one corner"
at = { range_high = 1, lb_scale = 1.0 }
