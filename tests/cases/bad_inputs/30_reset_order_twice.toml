# a reset stack order that names one input twice
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "reset_order"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
append = 'reset_order = ["A", "A"]'
