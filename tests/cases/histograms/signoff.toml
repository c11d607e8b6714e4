# Histograms case: the corner names the tiny library, and a second corner has none
include = "tests/cases/histograms/corners.toml"

[[corner]]
name = "tt_025C_1v80"
vdd = 1.8
lib = ["tests/cases/histograms/tiny.lib"]   # the only library
