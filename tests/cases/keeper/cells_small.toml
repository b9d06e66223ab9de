# Sizes are W/L in um.

[ys_th22_1]
gate = "TH22"
style = "semi-static"
placement = "lclayout"
reason = "lclayout places it"
set_nmos = { w = 0.74, l = 0.13 }
reset_pmos = { w = 1.12, l = 0.13 }
output_nmos = { w = 0.74, l = 0.13 }
output_pmos = { w = 1.12, l = 0.13 }
keeper_nmos = { w = 0.30, l = 0.58 }
keeper_pmos = { w = 0.30, l = 0.13 }

# The inverter keeps its own sizes.
[ys_inv_1]
style = "static"
function = "inverter"
placement = "lclayout"
reason = "lclayout places it"
output_nmos = { w = 0.74, l = 0.13 }
output_pmos = { w = 1.12, l = 0.13 }
