* GOUSH function testbench

.include goush_bench.spice
.include func_input.spice

.control
save v(vdd) v(clk) v(vin) v(vin_source) v(out) v(outb) v(adc_top) v(adc_n) v(xdut.hold) v(xdut.track_b) v(xdut.xcore.z) v(xdut.xcore.xnetwork.gate_tg) v(xdut.xcore.xnetwork.gate_bypass)
tran 5p 187n
let first_period = 2
let periods = 16
.endc

.include edges.spice

.control

* HELD SAMPLES
* The ADC's sample is read once its switch has opened, and again late in the next track phase.
let adc = v(adc_top) - v(outb)
echo "# expected held late" > func.txt
let index = 0
while index < periods
  let t_bypass = e_valid[index] * (e_bypass_off[index] + 1) - 1
  let t_held = e_valid[index] * (e_adc_open[index] + 100p + 1) - 1
  let t_late = e_valid[index] * (e_clk_rise[index] + 4.5n + 1) - 1
  meas tran expected find v(vin_source) at=$&t_bypass
  meas tran held find adc at=$&t_held
  meas tran late find adc at=$&t_late
  echo "$&expected $&held $&late" >> func.txt
  let index = index + 1
end
.endc
