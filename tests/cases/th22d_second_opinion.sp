* ys_th22d_1 second opinion on the contention probe, {corner} {supply} V {temp} C
.lib cornerMOSlv.lib {corner}
.include {cell}.spice
.include {inverter}.spice
.temp {temp}
.param supply={supply} edge=50p

* SUPPLIES
vdd vdd 0 'supply'
vss vss 0 0

* SELF-BIASED PAIR INVERTER
* An inverter with its output tied to its input settles at its switching threshold.
xbiased mid mid vdd vss {inverter}

* SET FIGHT BY TRANSIENT
* Z_N starts at the supply with Z held low, and settles where the set stack and the pair's PMOS balance.
xset vdd 0 vdd 0 zset znset vdd vss {cell}
vzset zset 0 0
.ic v(znset)={supply}

* SET WAVEFORM
va a 0 pwl(0 0 1n 0 '1n+edge' 'supply' 3n 'supply' '3n+edge' 0 6n 0 '6n+edge' 'supply' 8n 'supply' '8n+edge' 0)
vb b 0 pwl(0 0 2n 0 '2n+edge' 'supply' 4n 'supply' '4n+edge' 0 5n 0 '5n+edge' 'supply' 7n 'supply' '7n+edge' 0)
ba a_n 0 v='supply - v(a)'
bb b_n 0 v='supply - v(b)'
xdut a a_n b b_n z z_n vdd vss {cell}
cz z 0 5f
czn z_n 0 5f

.control
set num_threads=1
set wr_singlescale
op
let self_biased = v(mid)
echo self_biased = $&self_biased
tran 1p 9.5n 0 5p uic
meas tran zn_start find v(znset) at=1p
meas tran zn_settled find v(znset) at=9.4n
echo zn_start = $&zn_start
echo zn_settled = $&zn_settled
wrdata set_b.txt v(b) v(z)
.endc
.end
