* GOUSH power testbench

.include goush_bench.spice
vsig vin_source 0 sin(0.55 0.175 48.4375meg)

.control
save v(vdd) i(vdd)
tran 5p 101n 0 100p
meas tran supply_current avg i(vdd) from=21n to=101n
meas tran supply find v(vdd) at=100n
let power_w = -supply_current * supply
let power_mw = power_w * 1e3
print power_mw
.endc

.include run_cost.spice
