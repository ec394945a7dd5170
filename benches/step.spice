* GOUSH step testbench

.include goush_bench.spice
.include step_input.spice

.control
save v(vdd) v(clk) v(vin) v(vin_source) v(out) v(outb) v(adc_top) v(adc_n) v(xdut.hold) v(xdut.track_b) v(xdut.xcore.z) v(xdut.xcore.gate_tg) v(xdut.xcore.gate_bypass)
tran 5p 64n 0 100p
let first_period = 2
let periods = 4
.endc

.include run_cost.spice
.include edges.spice

.control

* READINGS 4 NS AFTER CLK FALLS
* Periods 2 to 5 are the low reference, the step up, the high reference and the step down.
let adc = v(adc_top) - v(outb)
let t_ref_lo = e_valid[0] * (e_clk_fall[0] + 4n + 1) - 1
let t_up = e_valid[1] * (e_clk_fall[1] + 4n + 1) - 1
let t_ref_hi = e_valid[2] * (e_clk_fall[2] + 4n + 1) - 1
let t_down = e_valid[3] * (e_clk_fall[3] + 4n + 1) - 1
meas tran level_lo find v(vin_source) at=$&t_ref_lo
meas tran level_hi find v(vin_source) at=$&t_ref_hi
meas tran ref_lo find adc at=$&t_ref_lo
meas tran adc_up find adc at=$&t_up
meas tran ref_hi find adc at=$&t_ref_hi
meas tran adc_down find adc at=$&t_down
meas tran out_ref_lo find v(out) at=$&t_ref_lo
meas tran out_up find v(out) at=$&t_up
meas tran out_ref_hi find v(out) at=$&t_ref_hi
meas tran out_down find v(out) at=$&t_down
echo "level_lo $&level_lo" > step.txt
echo "level_hi $&level_hi" >> step.txt
echo "adc_up $&adc_up" >> step.txt
echo "adc_down $&adc_down" >> step.txt
echo "ref_hi $&ref_hi" >> step.txt
echo "ref_lo $&ref_lo" >> step.txt
echo "out_up $&out_up" >> step.txt
echo "out_down $&out_down" >> step.txt
echo "out_ref_hi $&out_ref_hi" >> step.txt
echo "out_ref_lo $&out_ref_lo" >> step.txt
.endc
