# a negative width
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "set_nmos", "positive"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
replace = ["set_nmos = { w = 0.74, l = 0.13 }", "set_nmos = { w = -0.74, l = 0.13 }"]
