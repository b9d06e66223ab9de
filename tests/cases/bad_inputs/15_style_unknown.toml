# a style that is not in the NCL paper
command = ["build"]
says = ["tech/cells.toml", "ys_inv_1", "style", "domino"]
removes = ["ys_inv_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_inv_1"
replace = ['style = "static"', 'style = "domino"']
