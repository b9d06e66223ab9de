* ys_th22_1: supply charge of one set and one reset of Z through A, in a run of its own
* Second opinion on the internal power that the characteriser writes at the tables' middle point:
* input slew 0.3294 ns from 20 to 80% (a straight ramp of 0.549 ns), load 64.8 fF.
* B rises at 2 ns; A rises at 42 ns and sets Z; B falls at 82 ns; A falls at 122 ns and resets Z.
{models}
.temp {temp}
.include {netlist}
xdut a b z vdd vss ys_th22_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vb b 0 pwl(0 0 2n 0 2.549n {vdd} 82n {vdd} 82.549n 0)
va a 0 pwl(0 0 42n 0 42.549n {vdd} 122n {vdd} 122.549n 0)
cl z 0 64.8f
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10p 162n 0 10p
meas tran q_set integ i(vvdd) from=42n to=82n
meas tran q_reset integ i(vvdd) from=122n to=162n
meas tran z_before_set find v(z) at=42n
meas tran z_set find v(z) at=82n
meas tran z_reset find v(z) at=162n
print q_set q_reset z_before_set z_set z_reset
.endc
.end
