kind = "cells"

[[spec]]
name = "qcrit_th22_1"
figure = "upset.ys_th22_1_qcrit_fc
min = 8.8
