# ys_th22_1 asks for a gate that is not in Table 1
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "gate", "TH99"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
replace = ['gate = "TH22"', 'gate = "TH99"']
