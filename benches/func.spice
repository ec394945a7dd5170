* GOUSH function testbench

.include goush_bench.spice
.include func_input.spice

.control
save v(vdd) v(clk) v(vin) v(vin_source) v(out) v(outb) v(adc_top) v(adc_n) v(xdut.hold) v(xdut.track_b) v(xdut.xcore.z) v(xdut.xcore.gate_tg) v(xdut.xcore.gate_bypass)
tran 5p 187n 0 100p
let first_period = 2
let periods = 16
.endc

.include run_cost.spice
.include edges.spice

.control

* HELD SAMPLES AND INPUT KICK
* The ADC's sample is read once its switch has opened, and again late in the next track phase.
* The kick is the largest step of vin away from its source while the switches turn off.
let adc = v(adc_top) - v(outb)
let kick = abs(v(vin) - v(vin_source))
echo "# expected held late kick" > func.txt
let index = 0
while index < periods
  let t_bypass = e_valid[index] * (e_bypass_off[index] + 1) - 1
  let t_held = e_valid[index] * (e_adc_open[index] + 100p + 1) - 1
  let t_late = e_valid[index] * (e_clk_rise[index] + 4.5n + 1) - 1
  meas tran expected find v(vin_source) at=$&t_bypass
  meas tran held find adc at=$&t_held
  meas tran late find adc at=$&t_late
  let t_kick_from = e_clk_fall[index]
  let t_kick_to = e_valid[index] * (e_adc_close[index] + 1) - 1
  meas tran kick_peak max kick from=$&t_kick_from to=$&t_kick_to
  echo "$&expected $&held $&late $&kick_peak" >> func.txt
  let index = index + 1
end
.endc
