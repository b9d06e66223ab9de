# a reset stack order that leaves out an input of the gate
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "reset_order"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
append = 'reset_order = ["A"]'
