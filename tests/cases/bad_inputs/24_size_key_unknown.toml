# a multiplier inside a size, which the table does not take
command = ["build"]
says = ["tech/cells.toml", "ys_inv_1", "output_pmos"]
removes = ["ys_inv_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_inv_1"
replace = ["output_pmos = { w = 1.12, l = 0.13 }", "output_pmos = { w = 1.12, l = 0.13, m = 2 }"]
