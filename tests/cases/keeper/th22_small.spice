* ys_th22_1 cut down to the output stage and a few wires
Cstray A 0 5f
.subckt ys_th22_1 A B Z VDD VSS
X0 VSS Z y VSS sg13_lv_nmos w=0.3u l=0.58u
X1 y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 Z y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 Z y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A B 1.5e-16
Cw1 Z y 0.25f
Cw2 VDD
+ y 2e-17
.ends ys_th22_1

.subckt ys_th22_wrong A C Z VDD VSS
X0 VSS Z w VSS sg13_lv_nmos w=0.3u l=0.58u
Cw0 A w 1f
.ends ys_th22_wrong
