# a semi-static cell without its keeper PMOS
command = ["build"]
says = ["tech/cells.toml", "ys_th22_1", "keeper_pmos: missing"]
removes = ["ys_th22_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_th22_1"
delete = "keeper_pmos = "
