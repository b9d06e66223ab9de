# a cell renamed without the library's prefix; the old name's views go with the full build
command = ["build"]
says = ["tech/cells.toml", "inv_1", "cell names are ys_"]
removes = ["inv_1", "ys_inv_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_inv_1"
replace = ["[ys_inv_1]", "[inv_1]"]
