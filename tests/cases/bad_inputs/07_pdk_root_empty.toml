# PDK_ROOT naming an empty folder
command = ["build"]
says = ["PDK_ROOT", "sg13g2_tech_default.json"]
removes = ["*"]
environment = { PDK_ROOT = "{empty}" }
