* sfdr run

.control
save v(vdd) v(clk) v(vin) v(vin_source) v(out) v(outb) v(adc_top) v(adc_n) v(xdut.hold) v(xdut.track_b) v(xdut.xcore.z) v(xdut.xcore.gate_tg) v(xdut.xcore.gate_bypass)
tran 5p 663n 0 100p
let first_period = 2
let periods = 64
.endc

.include run_cost.spice
.include edges.spice

.control

* SAMPLES
* Each sample is read across the ADC capacitor once the ADC's switch has opened.
let adc = v(adc_top) - v(outb)
echo "# held" > sfdr.txt
let index = 0
while index < periods
  let t_held = e_valid[index] * (e_adc_open[index] + 100p + 1) - 1
  meas tran held find adc at=$&t_held
  echo "$&held" >> sfdr.txt
  let index = index + 1
end
.endc
