# a keeper PMOS narrower than the kit's 0.15 um
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "keeper_pmos", "min_width"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
replace = ["keeper_pmos = { w = 0.15, l = 0.13 }", "keeper_pmos = { w = 0.10, l = 0.13 }"]
