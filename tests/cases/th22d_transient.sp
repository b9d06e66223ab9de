* ys_th22d_1 extracted, input sequence in both orders with legal pairs, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
.param supply=1.2 edge=50p

* SUPPLIES
vdd vdd 0 'supply'
vss vss 0 0

* INPUTS
* A leads from 1 ns to 9 ns, B leads from 9 ns to 17 ns. Each complement switches with its input.
va a 0 pwl(0 0 1n 0 '1n+edge' 'supply' 5n 'supply' '5n+edge' 0
+ 11n 0 '11n+edge' 'supply' 15n 'supply' '15n+edge' 0)
vb b 0 pwl(0 0 3n 0 '3n+edge' 'supply' 7n 'supply' '7n+edge' 0
+ 9n 0 '9n+edge' 'supply' 13n 'supply' '13n+edge' 0)
ba a_n 0 v='supply - v(a)'
bb b_n 0 v='supply - v(b)'

* CELL AND LOADS
xdut a a_n b b_n z z_n vdd vss ys_th22d_1
cz z 0 5f
czn z_n 0 5f

.control
set num_threads=1
tran 1p 17n 0 5p

* A LEADS
meas tran z_one_high_ab max v(z) from=1n to=3n
meas tran zn_one_high_ab min v(z_n) from=1n to=3n
meas tran z_both_high_ab find v(z) at=4.5n
meas tran zn_both_high_ab find v(z_n) at=4.5n
meas tran z_one_low_ab min v(z) from=5n to=7n
meas tran zn_one_low_ab max v(z_n) from=5n to=7n
meas tran z_both_low_ab find v(z) at=8.5n
meas tran zn_both_low_ab find v(z_n) at=8.5n
meas tran set_delay_ab trig v(b) val=0.6 td=1n rise=1 targ v(z) val=0.6 td=1n rise=1
meas tran set_delay_n_ab trig v(b) val=0.6 td=1n rise=1 targ v(z_n) val=0.6 td=1n fall=1
meas tran reset_delay_ab trig v(b) val=0.6 td=1n fall=1 targ v(z) val=0.6 td=1n fall=1
meas tran reset_delay_n_ab trig v(b) val=0.6 td=1n fall=1 targ v(z_n) val=0.6 td=1n rise=1

* B LEADS
meas tran z_one_high_ba max v(z) from=9n to=11n
meas tran zn_one_high_ba min v(z_n) from=9n to=11n
meas tran z_both_high_ba find v(z) at=12.5n
meas tran zn_both_high_ba find v(z_n) at=12.5n
meas tran z_one_low_ba min v(z) from=13n to=15n
meas tran zn_one_low_ba max v(z_n) from=13n to=15n
meas tran z_both_low_ba find v(z) at=16.5n
meas tran zn_both_low_ba find v(z_n) at=16.5n
meas tran set_delay_ba trig v(a) val=0.6 td=9n rise=1 targ v(z) val=0.6 td=9n rise=1
meas tran set_delay_n_ba trig v(a) val=0.6 td=9n rise=1 targ v(z_n) val=0.6 td=9n fall=1
meas tran reset_delay_ba trig v(a) val=0.6 td=9n fall=1 targ v(z) val=0.6 td=9n fall=1
meas tran reset_delay_n_ba trig v(a) val=0.6 td=9n fall=1 targ v(z_n) val=0.6 td=9n rise=1

* FIGURES
echo z_one_high_ab = $&z_one_high_ab
echo zn_one_high_ab = $&zn_one_high_ab
echo z_both_high_ab = $&z_both_high_ab
echo zn_both_high_ab = $&zn_both_high_ab
echo z_one_low_ab = $&z_one_low_ab
echo zn_one_low_ab = $&zn_one_low_ab
echo z_both_low_ab = $&z_both_low_ab
echo zn_both_low_ab = $&zn_both_low_ab
echo set_delay_ab = $&set_delay_ab
echo set_delay_n_ab = $&set_delay_n_ab
echo reset_delay_ab = $&reset_delay_ab
echo reset_delay_n_ab = $&reset_delay_n_ab
echo z_one_high_ba = $&z_one_high_ba
echo zn_one_high_ba = $&zn_one_high_ba
echo z_both_high_ba = $&z_both_high_ba
echo zn_both_high_ba = $&zn_both_high_ba
echo z_one_low_ba = $&z_one_low_ba
echo zn_one_low_ba = $&zn_one_low_ba
echo z_both_low_ba = $&z_both_low_ba
echo zn_both_low_ba = $&zn_both_low_ba
echo set_delay_ba = $&set_delay_ba
echo set_delay_n_ba = $&set_delay_n_ba
echo reset_delay_ba = $&reset_delay_ba
echo reset_delay_n_ba = $&reset_delay_n_ba
.endc
.end
