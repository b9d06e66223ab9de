kind = "cells"

[[spec]]
name = "contention_th23_1"
figure = "contention.ys_th23_1_pass"
min = 1

[[spec]]
name = "qcrit_th22_1_goal"
figure = "upset.ys_th22_1_qcrit_fc"
min = 13.2
stretch = true
