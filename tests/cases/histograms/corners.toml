# Histograms case: a corner from an included file
[[corner]]
name = "tt_025C_1v80_dvth060"
lib = []
unlike_kit = "no aged tables"
