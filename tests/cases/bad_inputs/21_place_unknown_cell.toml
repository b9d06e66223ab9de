# a cell name that the table does not hold, to place
command = ["place", "ys_nope"]
says = ["tech/cells.toml", "no cell ys_nope"]
removes = []
