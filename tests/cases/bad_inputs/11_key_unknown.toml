# a key that no style reads
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "weights"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
append = "weights = [1, 1, 1]"
