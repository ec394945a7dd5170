* GOUSH step waveform testbench

* The step bench as it is, plus the waveforms for the datasheet figure. The row bench stays
* untouched, so its figures and this run's step.txt agree.
.include step.spice

.control
set wr_singlescale
let adc_wave = v(adc_top) - v(outb)
wrdata step_wave.txt v(clk) v(vin_source) v(out) adc_wave
.endc
