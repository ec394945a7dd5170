* pedestal readings

.control

* HELD OUTPUT AND ADC SAMPLE AT EACH LEVEL
* The bias settles from the operating point over about ten periods at ss_cold, so the levels
* follow eleven settling periods. Each level is reached by the same step, one period after the
* same step, and read in its only period, so what is left of both steps at the read is the same at
* every level. out is read 100 ps before clk rises, ahead of the next level's step, which would
* reach the held out at every level but the last, and ahead of the hold switch's opening kick.
* The ADC's sample is read across its capacitor once its switch has opened.
let adc = v(adc_top) - v(outb)
echo "# vin held sample" > pedestal.txt
let index = 0
while index < periods
  let t_bypass = e_valid[index] * (e_bypass_off[index] + 1) - 1
  let t_held = e_valid[index] * (e_clk_rise[index] - 100p + 1) - 1
  let t_sample = e_valid[index] * (e_adc_open[index] + 100p + 1) - 1
  meas tran level find v(vin_source) at=$&t_bypass
  meas tran held find v(out) at=$&t_held
  meas tran sample find adc at=$&t_sample
  echo "$&level $&held $&sample" >> pedestal.txt
  let index = index + 1
end
.endc
