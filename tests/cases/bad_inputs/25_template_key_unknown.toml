# a misspelt template key
command = ["build"]
says = ["tech/template.toml", "nwell.botom", "unknown key"]
removes = ["*"]

[[edit]]
file = "tech/template.toml"
section = "nwell"
replace = ["bottom = 2.35", "botom = 2.35"]
