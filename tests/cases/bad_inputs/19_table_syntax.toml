# a gate name without its quotes
command = ["build"]
says = ["tech/cells.toml", "line 7"]
removes = ["*"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
replace = ['gate = "TH22"', "gate = TH22"]
