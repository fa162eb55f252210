# A made-up configuration for tests/test_datasheet.py: the limits file's corners
# and rows, and a corner and a row of its own.
include = "tests/cases/datasheet/cfg.limits.toml"

# warm: the project's own corner; the run has only vce_peak there.
[[corner]]
name = "warm"
process = "tt"
vdd = 1.5
temp = 27
params = { vlogic = 1.2 }

[[spec]]
name = "vce_peak"
figure = "power.vce_peak_v"
max = 1.6
unit = "V"
about = "largest V_CE"
at = { range_high = [1, 0], lb_scale = 1.0 }
