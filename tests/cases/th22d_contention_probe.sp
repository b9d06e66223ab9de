* ys_th22d_1 contention and switching of the cross-coupled pair, {corner} {supply} V {temp} C
.lib cornerMOSlv.lib {corner}
.include {cell}.spice
.include {inverter}.spice
.temp {temp}
.param supply={supply} edge=50p

* SUPPLIES
vdd vdd 0 'supply'
vss vss 0 0

* CONTENTION
* The output that the network does not pull is held at its stored level, so the opposite PMOS of
* the pair stays fully on and fights the network at full strength.
xset vdd 0 vdd 0 zset znset vdd vss {cell}
vzset zset 0 0
xreset 0 vdd 0 vdd zreset znreset vdd vss {cell}
vznreset znreset 0 0

* PAIR THRESHOLD
xinverter zin zout vdd vss {inverter}
vzin zin 0 0

* SWITCHING
* A rises at 1 ns (hold), B sets at 2 ns, A falls at 3 ns (hold) and B resets at 4 ns. Then B leads:
* B rises at 5 ns, A sets at 6 ns, B falls at 7 ns and A resets at 8 ns.
va a 0 pwl(0 0 1n 0 '1n+edge' 'supply' 3n 'supply' '3n+edge' 0 6n 0 '6n+edge' 'supply' 8n 'supply' '8n+edge' 0)
vb b 0 pwl(0 0 2n 0 '2n+edge' 'supply' 4n 'supply' '4n+edge' 0 5n 0 '5n+edge' 'supply' 7n 'supply' '7n+edge' 0)
ba a_n 0 v='supply - v(a)'
bb b_n 0 v='supply - v(b)'
xdut a a_n b b_n z z_n vdd vss {cell}
cz z 0 5f
czn z_n 0 5f

.control
set num_threads=1

* FIGHTS
op
let zn_set = v(znset)
let z_reset = v(zreset)
echo zn_set = $&zn_set
echo z_reset = $&z_reset

* SWITCHING THRESHOLD
dc vzin 0 {supply} 1m
meas dc threshold find v(zin) when v(zout)=v(zin)
echo threshold = $&threshold

* TRANSIENT
tran 1p 9.5n 0 5p
meas tran z_start find v(z) at=0.95n
meas tran zn_start find v(z_n) at=0.95n
meas tran z_hold_0a max v(z) from=1.1n to=2n
meas tran zn_hold_0a min v(z_n) from=1.1n to=2n
meas tran z_set_b find v(z) at=2.95n
meas tran zn_set_b find v(z_n) at=2.95n
meas tran z_hold_1b min v(z) from=3.1n to=4n
meas tran zn_hold_1b max v(z_n) from=3.1n to=4n
meas tran z_reset_b find v(z) at=4.95n
meas tran zn_reset_b find v(z_n) at=4.95n
meas tran z_hold_0b max v(z) from=5.1n to=6n
meas tran zn_hold_0b min v(z_n) from=5.1n to=6n
meas tran z_set_a find v(z) at=6.95n
meas tran zn_set_a find v(z_n) at=6.95n
meas tran z_hold_1a min v(z) from=7.1n to=8n
meas tran zn_hold_1a max v(z_n) from=7.1n to=8n
meas tran z_reset_a find v(z) at=9.45n
meas tran zn_reset_a find v(z_n) at=9.45n
meas tran set_delay_b trig v(b) val={half} td=2n rise=1 targ v(z) val={half} td=2n rise=1
meas tran set_delay_b_n trig v(b) val={half} td=2n rise=1 targ v(z_n) val={half} td=2n fall=1
meas tran reset_delay_b trig v(b) val={half} td=4n fall=1 targ v(z) val={half} td=4n fall=1
meas tran reset_delay_b_n trig v(b) val={half} td=4n fall=1 targ v(z_n) val={half} td=4n rise=1
meas tran set_delay_a trig v(a) val={half} td=6n rise=1 targ v(z) val={half} td=6n rise=1
meas tran set_delay_a_n trig v(a) val={half} td=6n rise=1 targ v(z_n) val={half} td=6n fall=1
meas tran reset_delay_a trig v(a) val={half} td=8n fall=1 targ v(z) val={half} td=8n fall=1
meas tran reset_delay_a_n trig v(a) val={half} td=8n fall=1 targ v(z_n) val={half} td=8n rise=1
echo z_start = $&z_start
echo zn_start = $&zn_start
echo z_hold_0a = $&z_hold_0a
echo zn_hold_0a = $&zn_hold_0a
echo z_set_b = $&z_set_b
echo zn_set_b = $&zn_set_b
echo z_hold_1b = $&z_hold_1b
echo zn_hold_1b = $&zn_hold_1b
echo z_reset_b = $&z_reset_b
echo zn_reset_b = $&zn_reset_b
echo z_hold_0b = $&z_hold_0b
echo zn_hold_0b = $&zn_hold_0b
echo z_set_a = $&z_set_a
echo zn_set_a = $&zn_set_a
echo z_hold_1a = $&z_hold_1a
echo zn_hold_1a = $&zn_hold_1a
echo z_reset_a = $&z_reset_a
echo zn_reset_a = $&zn_reset_a
echo set_delay_b = $&set_delay_b
echo set_delay_b_n = $&set_delay_b_n
echo reset_delay_b = $&reset_delay_b
echo reset_delay_b_n = $&reset_delay_b_n
echo set_delay_a = $&set_delay_a
echo set_delay_a_n = $&set_delay_a_n
echo reset_delay_a = $&reset_delay_a
echo reset_delay_a_n = $&reset_delay_a_n
.endc
.end
