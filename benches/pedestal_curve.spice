* GOUSH pedestal curve testbench

* The pedestal bench's stimulus and readings without its edge-order rule, so the same curve can be
* drawn for a copy that samples on the TG.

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
echo "# vin held" > pedestal.txt
let index = 2
while index < periods
  let t_level = e_clk_fall[index]
  let t_held = e_hold_off[index] - 100p
  meas tran level find v(vin_source) at=$&t_level
  meas tran held find v(out) at=$&t_held
  echo "$&level $&held" >> pedestal.txt
  let index = index + 3
end
.endc
