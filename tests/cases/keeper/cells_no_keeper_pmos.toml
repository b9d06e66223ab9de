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
