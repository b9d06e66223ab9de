# the placement check with pSD pulled down under the PMOS gates' enclosure
command = ["place", "--check", "ys_inv_1"]
says = ["tech/template.toml", "psd.top", "pSD.i"]
removes = []

[[edit]]
file = "tech/template.toml"
section = "psd"
replace = ["top = 4.86", "top = 4.80"]
