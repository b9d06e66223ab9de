# a placement that the build does not know
command = ["build"]
says = ["tech/cells.toml", "ys_inv_1", "placement", "annealed"]
removes = ["ys_inv_1"]

[[edit]]
file = "tech/cells.toml"
section = "ys_inv_1"
replace = ['placement = "lclayout"', 'placement = "annealed"']
