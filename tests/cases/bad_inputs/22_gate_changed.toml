# a new gate for a built cell, whose stored placement no longer fits
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "placement"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
replace = ['gate = "TH22"', 'gate = "TH33w2"']
