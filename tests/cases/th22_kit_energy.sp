* ys_th22_1 beside its kit composition: energy of one DATA-NULL cycle at 20 fF, by powers integrated in .control
.lib {models} mos_tt
.temp 25
.include {netlist}
.include {kitnetlist}

* OURS
vsupply_o supply_o 0 {vdd}
vmeter_o supply_o vdd_o 0
vdrive_a_o drive_a_o 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)
vmeter_a_o drive_a_o a_o 0
vdrive_b_o drive_b_o 0 pwl(0 0 1.5n 0 1.52n {vdd} 3.5n {vdd} 3.52n 0)
vmeter_b_o drive_b_o b_o 0
xours a_o b_o z_o vdd_o 0 ys_th22_1
cload_o z_o 0 20f

* KIT COMPOSITION
vsupply_k supply_k 0 {vdd}
vmeter_k supply_k vdd_k 0
vdrive_a_k drive_a_k 0 pwl(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)
vmeter_a_k drive_a_k a_k 0
vdrive_b_k drive_b_k 0 pwl(0 0 1.5n 0 1.52n {vdd} 3.5n {vdd} 3.52n 0)
vmeter_b_k drive_b_k b_k 0
xfirst n1_k a_k b_k vdd_k 0 sg13g2_nand2_1
xfeedback n2_k a_k b_k z_k vdd_k 0 sg13g2_o21ai_1
xoutput z_k n1_k n2_k vdd_k 0 sg13g2_nand2_1
cload_k z_k 0 20f

.control
set num_threads=1
tran 1p 5.1n 0 1p

* WINDOWS
let cycle = time ge 1e-9 and time le 5e-9
let high_a = time ge 1e-9 and time lt 3e-9
let high_b = time ge 1.5e-9 and time lt 3.5e-9

* POWERS
* Each meter reads the current from its source into the cell, so every power below is positive while it draws.
let supply_power_o = v(vdd_o) * i(vmeter_o)
let supply_power_k = v(vdd_k) * i(vmeter_k)
let input_power_o = v(a_o) * i(vmeter_a_o) + v(b_o) * i(vmeter_b_o)
let input_power_k = v(a_k) * i(vmeter_a_k) + v(b_k) * i(vmeter_b_k)

* A driving gate draws an input's charge from VDD while it lifts or holds the input, so that part is taken at
* VDD, not at the input's own voltage, which would give half of it on the ramp.
let driven_o = {vdd} * (i(vmeter_a_o) * high_a + i(vmeter_b_o) * high_b)
let driven_k = {vdd} * (i(vmeter_a_k) * high_a + i(vmeter_b_k) * high_b)

* INTEGRALS OVER THE CYCLE
let supply_sum_o = integ(supply_power_o * cycle)
let supply_sum_k = integ(supply_power_k * cycle)
let total_sum_o = integ((supply_power_o + driven_o) * cycle)
let total_sum_k = integ((supply_power_k + driven_k) * cycle)
let netted_sum_o = integ((supply_power_o + input_power_o) * cycle)
let netted_sum_k = integ((supply_power_k + input_power_k) * cycle)
let last = length(time) - 1
let supply_ours = supply_sum_o[last]
let supply_kit = supply_sum_k[last]
let energy_ours = total_sum_o[last]
let energy_kit = total_sum_k[last]
let netted_ours = netted_sum_o[last]
let netted_kit = netted_sum_k[last]

* OUTPUT SET AND RESET
meas tran z_set_ours find v(z_o) at=2.9n
meas tran z_set_kit find v(z_k) at=2.9n
meas tran z_reset_ours find v(z_o) at=5n
meas tran z_reset_kit find v(z_k) at=5n

set numdgt=10
print energy_ours energy_kit supply_ours supply_kit netted_ours netted_kit
print z_set_ours z_set_kit z_reset_ours z_reset_kit
.endc
.end
