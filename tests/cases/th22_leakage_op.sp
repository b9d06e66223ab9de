* ys_th22_1 holding Z high with A high and B low: the DC operating point
* Second opinion on the leakage that the characteriser takes from the end of a long transient hold.
{models}
.temp {temp}
.include {netlist}
xdut a b z vdd vss ys_th22_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {vdd}
vb b 0 0
.nodeset v(z)={vdd}
.control
set num_threads=1
op
let i_vdd = i(vvdd)
let i_a = i(va)
let z = v(z)
print i_vdd i_a z
.endc
.end
