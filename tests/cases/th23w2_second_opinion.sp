* ys_th23w2_1 second opinion on the contention probe, {corner} {supply} V {temp} C
.lib cornerMOSlv.lib {corner}
.include {cell}.spice
.include {inverter}.spice
.temp {temp}
.param supply={supply} edge=50p

* SUPPLIES
vdd vdd 0 'supply'
vss vss 0 0

* THRESHOLD
* An inverter with its input tied to its output sits at its switching threshold.
xinverter ym ym vdd vss {inverter}

* RESET FIGHT
* Y starts at 0 and must settle where the probe's operating point put it.
xreset 0 0 0 zreset vdd vss {cell}
vzreset zreset 0 'supply'
.ic v(xreset.y)=0

* SET THROUGH A
va a 0 pwl(0 0 1n 0 '1n+edge' 'supply')
xdut a 0 0 z vdd vss {cell}
cload z 0 5f

.control
set num_threads=1
op
echo self_biased = $&v(ym)
tran 1p 3n 0 5p
meas tran y_settled find v(xreset.y) at=3n
meas tran y_start find v(xreset.y) at=0
echo y_settled = $&y_settled
echo y_start = $&y_start
wrdata set_a.txt v(a) v(z)
.endc
.end
