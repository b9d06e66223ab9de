* ys_th22_1 charge sharing from pr1 and ns1 onto Y
.lib cornerMOSlv.lib {corner}
.include {netlist}
.temp {temp}
.param supply={supply} edge={edge}
.param rise_a_first={rise_a_first} fall_b_first={fall_b_first}

* EDGE TIMES
* Set from 1 ns, hold 1 from 5 ns, reset at 7 ns, hold 0 from 9 ns, set at 11 ns.
.param a_rise='rise_a_first ? 1n : 3n' b_rise='rise_a_first ? 3n : 1n'
.param a_fall='fall_b_first ? 7n : 5n' b_fall='fall_b_first ? 5n : 7n'
.param a_rise2='a_rise+8n' b_rise2='b_rise+8n'

* SUPPLIES
vdd vdd 0 'supply'
vss vss 0 0

* INPUTS
va a 0 pwl(0 0 'a_rise' 0 'a_rise+edge' 'supply' 'a_fall' 'supply' 'a_fall+edge' 0
+ 'a_rise2' 0 'a_rise2+edge' 'supply')
vb b 0 pwl(0 0 'b_rise' 0 'b_rise+edge' 'supply' 'b_fall' 'supply' 'b_fall+edge' 0
+ 'b_rise2' 0 'b_rise2+edge' 'supply')

* CELL AND LOAD
* Keep the load on Z light: a slow Z would hide a flip of the latch.
xdut a b z vdd vss ys_th22_1
cload z 0 1f

.control
set num_threads=1
tran 1p 13n 0 5p

* HOLD 1
meas tran z_set find v(z) at=5n
meas tran pr1_trapped find v(xdut.pr1) at=5n
meas tran y_peak_hold1 max v(xdut.y) from=5n to=7n
meas tran z_min_hold1 min v(z) from=5n to=7n

* HOLD 0
meas tran z_reset find v(z) at=9n
meas tran ns1_trapped find v(xdut.ns1) at=9n
meas tran y_min_hold0 min v(xdut.y) from=9n to=11n
meas tran z_max_hold0 max v(z) from=9n to=11n
meas tran z_final find v(z) at=13n

* FIGURES
echo z_set = $&z_set
echo pr1_trapped = $&pr1_trapped
echo y_peak_hold1 = $&y_peak_hold1
echo z_min_hold1 = $&z_min_hold1
echo z_reset = $&z_reset
echo ns1_trapped = $&ns1_trapped
echo y_min_hold0 = $&y_min_hold0
echo z_max_hold0 = $&z_max_hold0
echo z_final = $&z_final
.endc
.end
