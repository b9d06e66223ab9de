# a threshold of 5 over three inputs of weight 1
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "gate", "above the weight sum"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
replace = ['gate = "TH22"', 'gate = "TH53"']
