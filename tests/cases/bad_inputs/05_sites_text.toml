# the tap's site count written as a word
command = ["build"]
says = ["tech/cells.toml", "ys_tap_1", "sites"]
removes = ["ys_tap_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_tap_1"
replace = ["sites = 1", 'sites = "one"']
