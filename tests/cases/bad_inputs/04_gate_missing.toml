# a semi-static cell without its gate
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "gate: missing"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
delete = 'gate = "TH22"'
