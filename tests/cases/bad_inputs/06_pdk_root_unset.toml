# PDK_ROOT not set
command = ["build"]
says = ["PDK_ROOT", "not set"]
removes = ["*"]
environment = { PDK_ROOT = "" }
