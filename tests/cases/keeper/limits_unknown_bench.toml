kind = "cells"

[[spec]]
name = "contention_th22_1"
figure = "contention.ys_th22_1_pass"
min = 1

[[spec]]
name = "noise_th22_1"
figure = "noise.ys_th22_1_margin_mv"
min = 100
