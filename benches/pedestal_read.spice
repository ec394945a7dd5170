* pedestal readings

.control

* HELD OUTPUT AND ADC SAMPLE AT EACH LEVEL
* Each level lasts three periods, and the last one is read, so the ADC capacitor holds the same
* level and draws no charge, and the bias has recovered from the level's first step. out is read
* 100 ps before the hold switch opens, since its opening kicks out through the ADC capacitor. The
* ADC's sample is read across its capacitor once its switch has opened.
let adc = v(adc_top) - v(outb)
echo "# vin held sample" > pedestal.txt
let index = 2
while index < periods
  let t_bypass = e_valid[index] * (e_bypass_off[index] + 1) - 1
  let t_held = e_valid[index] * (e_hold_off[index] - 100p + 1) - 1
  let t_sample = e_valid[index] * (e_adc_open[index] + 100p + 1) - 1
  meas tran level find v(vin_source) at=$&t_bypass
  meas tran held find v(out) at=$&t_held
  meas tran sample find adc at=$&t_sample
  echo "$&level $&held $&sample" >> pedestal.txt
  let index = index + 3
end
.endc
