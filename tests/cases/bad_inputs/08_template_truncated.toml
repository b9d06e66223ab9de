# the template cut off before its ties
command = ["build"]
says = ["tech/template.toml", "ties: missing"]
removes = ["*"]

[[edit]]
file = "tech/template.toml"
cut_from = "[ties]"
