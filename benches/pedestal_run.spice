* pedestal run

* Seven levels of one period each after eleven settling periods (pedestal_input.spice).
.control
save v(vdd) v(clk) v(vin) v(vin_source) v(out) v(outb) v(adc_top) v(adc_n) v(xdut.hold) v(xdut.track_b) v(xdut.xcore.z) v(xdut.xcore.gate_tg) v(xdut.xcore.gate_bypass)
tran 5p 183n 0 100p
let first_period = 11
let periods = 7
.endc

.include run_cost.spice
.include edges.spice
