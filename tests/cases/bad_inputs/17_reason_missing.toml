# a placement without its written reason
command = ["build"]
says = ["tech/cells.toml", "ys_inv_1", "reason: missing"]
removes = ["ys_inv_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_inv_1"
delete = "reason = "
