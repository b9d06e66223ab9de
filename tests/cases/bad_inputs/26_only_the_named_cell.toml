# a bad size in one cell while another is built by name: only the named cell's views go
command = ["build", "ys_th22_1"]
says = ["tech/cells.toml", "ys_th22_1", "set_nmos", "min_length"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
replace = ["set_nmos = { w = 0.74, l = 0.13 }", "set_nmos = { w = 0.74, l = 0.10 }"]
