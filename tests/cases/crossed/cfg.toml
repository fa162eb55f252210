# A made-up configuration for tests/test_crossed.py: three corners, three rows.
kind = "models"
kit = "ihp-sg13g2"

# hot: the first corner.
[[corner]]
name = "hot"
process = "ff"
vdd = 1.425
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vlogic = 1.08 }

# cold: the second corner.
[[corner]]
name = "cold"
process = "ss"
vdd = 1.575
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vlogic = 1.32 }

# mid: a corner with no run folder.
[[corner]]
name = "mid"
process = "tt"
vdd = 1.5
temp = 27
params = { vlogic = 1.2 }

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
name = "power_high"
figure = "power.p_mw"
max = 60
unit = "mW"
about = "supply power, high range"
at = { range_high = 1, lb_scale = 1.0 }
