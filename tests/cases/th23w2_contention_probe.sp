* ys_th23w2_1 keeper contention and switching, {corner} {supply} V {temp} C
.lib cornerMOSlv.lib {corner}
.include {cell}.spice
.include {inverter}.spice
.temp {temp}
.param supply={supply} edge=50p

* SUPPLIES
vdd vdd 0 'supply'
vss vss 0 0

* CONTENTION
* Z of each copy is held at the state before the switching vector, so the keeper fights at full strength.
xreset 0 0 0 zreset vdd vss {cell}
vzreset zreset 0 'supply'
xseta vdd 0 0 zseta vdd vss {cell}
vzseta zseta 0 0
xsetbc 0 vdd vdd zsetbc vdd vss {cell}
vzsetbc zsetbc 0 0

* OUTPUT INVERTER
xinverter yin zout vdd vss {inverter}
vyin yin 0 0

* SWITCHING
* A sets at 1 ns and resets at 3 ns. B rises at 5 ns, C sets at 6 ns, B falls at 8 ns and C resets at 9 ns.
va a 0 pwl(0 0 1n 0 '1n+edge' 'supply' 3n 'supply' '3n+edge' 0)
vb b 0 pwl(0 0 5n 0 '5n+edge' 'supply' 8n 'supply' '8n+edge' 0)
vc c 0 pwl(0 0 6n 0 '6n+edge' 'supply' 9n 'supply' '9n+edge' 0)
xdut a b c z vdd vss {cell}
cload z 0 5f

.control
set num_threads=1

* FIGHTS
op
let y_reset = v(xreset.y)
let y_set_a = v(xseta.y)
let y_set_bc = v(xsetbc.y)
echo y_reset = $&y_reset
echo y_set_a = $&y_set_a
echo y_set_bc = $&y_set_bc

* SWITCHING THRESHOLD
dc vyin 0 {supply} 1m
meas dc threshold find v(yin) when v(zout)=v(yin)
echo threshold = $&threshold

* TRANSIENT
tran 1p 11n 0 5p
meas tran z_start find v(z) at=0.95n
meas tran z_set_a find v(z) at=2.9n
meas tran z_reset_a find v(z) at=4.9n
meas tran z_hold_0 max v(z) from=5.1n to=6n
meas tran z_set_bc find v(z) at=7.9n
meas tran z_hold_1 min v(z) from=8.1n to=9n
meas tran z_reset_c find v(z) at=11n
meas tran set_delay_a trig v(a) val={half} td=1n rise=1 targ v(z) val={half} td=1n rise=1
meas tran reset_delay_a trig v(a) val={half} td=3n fall=1 targ v(z) val={half} td=3n fall=1
meas tran set_delay_bc trig v(c) val={half} td=6n rise=1 targ v(z) val={half} td=6n rise=1
meas tran reset_delay_c trig v(c) val={half} td=9n fall=1 targ v(z) val={half} td=9n fall=1
echo z_start = $&z_start
echo z_set_a = $&z_set_a
echo z_reset_a = $&z_reset_a
echo z_hold_0 = $&z_hold_0
echo z_set_bc = $&z_set_bc
echo z_hold_1 = $&z_hold_1
echo z_reset_c = $&z_reset_c
echo set_delay_a = $&set_delay_a
echo reset_delay_a = $&reset_delay_a
echo set_delay_bc = $&set_delay_bc
echo reset_delay_c = $&reset_delay_c
.endc
.end
