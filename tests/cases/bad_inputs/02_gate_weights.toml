# three weights for a two-input gate
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "gate", "3 weights for 2 inputs"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
replace = ['gate = "TH22"', 'gate = "TH22w222"']
