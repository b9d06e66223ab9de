# a width off the manufacturing grid
command = ["build"]
says = ["tech/cells.toml", "ys_inv_1", "output_nmos", "grid"]
removes = ["ys_inv_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_inv_1"
replace = ["output_nmos = { w = 0.74, l = 0.13 }", "output_nmos = { w = 0.743, l = 0.13 }"]
