* Tap cell supply leakage
xtap vdd 0 ys_tap_1
vsupply vdd 0 {vdd}

.control
op
let leak = abs(i(vsupply)) * 1e9
echo "supply_leak_na = $&leak"
.endc
.end
