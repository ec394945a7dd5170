* GOUSH pedestal testbench

.include goush_bench.spice
.include pedestal_input.spice

.control
save v(vdd) v(clk) v(vin) v(vin_source) v(out) v(outb) v(adc_top) v(adc_n) v(xdut.hold) v(xdut.track_b) v(xdut.xcore.z) v(xdut.xcore.gate_tg) v(xdut.xcore.gate_bypass)
tran 5p 233n
let first_period = 2
let periods = 21
.endc

.include edges.spice

.control

* HELD OUTPUT AT EACH LEVEL
* Each level lasts three periods, and the last one is read, so the ADC capacitor holds the same
* level and draws no charge, and the bias has recovered from the level's first step. out is read
* 100 ps before the hold switch opens, since its opening kicks out through the ADC capacitor.
echo "# vin held" > pedestal.txt
let index = 2
while index < periods
  let t_bypass = e_valid[index] * (e_bypass_off[index] + 1) - 1
  let t_held = e_valid[index] * (e_hold_off[index] - 100p + 1) - 1
  meas tran level find v(vin_source) at=$&t_bypass
  meas tran held find v(out) at=$&t_held
  echo "$&level $&held" >> pedestal.txt
  let index = index + 3
end
.endc
