* ys_th22_1 with a port that the cell does not have (C in place of B)
.subckt ys_th22_1 A C Z VDD VSS
.ends ys_th22_1
