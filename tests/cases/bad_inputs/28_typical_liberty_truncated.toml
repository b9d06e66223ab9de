# the committed typical Liberty cut off in the middle, so the Verilog delays can't be read
command = ["build"]
says = ["lib/ys_typ_1p20V_25C.lib", "expected"]
removes = ["*"]

[[edit]]
file = "lib/ys_typ_1p20V_25C.lib"
cut_from = "cell (ys_th23w2_1) {"
